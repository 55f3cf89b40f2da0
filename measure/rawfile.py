"""Reader for ngspice ASCII raw files with one or more points."""

from measure.waveform import MeasureError


def read_ascii_raw(path):
    """{name: [values]} from an ASCII raw file; complex values are not read."""
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    names, count, points, start = [], None, None, None
    for index, line in enumerate(lines):
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise MeasureError(f"{path}: complex data")
        elif line.startswith("Variables:"):
            for entry in lines[index + 1:index + 1 + (count or 0)]:
                fields = entry.split("\t")
                if len(fields) < 3:
                    raise MeasureError(f"{path}: garbled variable line {entry!r}")
                names.append(fields[2])
        elif line.startswith("Values:"):
            start = index + 1
            break
    if count is None or points is None or start is None or len(names) != count:
        raise MeasureError(f"{path}: not an ASCII raw file")
    values = [word for line in lines[start:] for word in line.split()]
    if len(values) != points * (count + 1):
        raise MeasureError(f"{path}: {len(values)} numbers, expected {points * (count + 1)}")
    data = {name: [] for name in names}
    for point in range(points):
        block = values[point * (count + 1):(point + 1) * (count + 1)]
        for name, word in zip(names, block[1:]):
            try:
                data[name].append(float(word))
            except ValueError:
                raise MeasureError(f"{path}: {word!r} is not a number")
    return data
