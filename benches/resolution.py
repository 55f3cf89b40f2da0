#!/usr/bin/env python3
"""Resolution at 27 C: each noise source's .noise spectrum of the schematic,
referred to temperature through the model of the simulated core, passed
through a chopped conversion with the decimator's weights (or, for the tail
current, which moves the bridge phase, an unchopped one), folded at the code
rate and integrated through an ideal sinc^2 filter of 10 Hz noise bandwidth
from 0.01 Hz; the free-running stream's figure beside it, and a seeded run of
the chopped model's codes with the same spectra as a cross-check above one
over its record length. ngspice has no periodic noise analysis and its
devices are silent in transient, so the figure is an estimate from .noise."""

import math
import os
import subprocess
import sys

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import modulator  # noqa: E402
import noise_spectra  # noqa: E402
from measure import figures, reset, resolution, rtl  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

PERIOD = modulator.PERIOD
RATE = 1.0 / PERIOD
RECORD = 2 ** 19
SEED = 20261220
LOGIC = os.path.join(ROOT, "rtl/pastel_logic.sv")
RESET_DECK = os.path.join(ROOT, "benches/reset.sp")


def harmonic_weights(harmonics):
    """Share of a square wave's power at each odd harmonic, 8 / (pi n)^2."""
    if not harmonics or any(n % 2 == 0 or n < 1 for n in harmonics):
        raise MeasureError("the bridge's harmonics must be odd and positive")
    return numpy.array([8.0 / (math.pi * n) ** 2 for n in harmonics])


def baseband_currents(spectra, conductance):
    """Differential baseband current density of each source, A^2/Hz, as the
    demodulator hands it to the integrator.

    A voltage between the virtual grounds is chopped onto the bridge and its
    current chopped back: at baseband it sees the chopped conductance (plus
    the vcm resistors), and its white part near each harmonic folds down
    through |Y(n f0)|^2. The bridge's own current noise folds down from the
    harmonics, each half on its own."""
    weights = harmonic_weights(spectra["harmonics"])
    admittance = numpy.asarray(spectra["bridge_admittance"], dtype=complex)
    chopped = float(numpy.sum(weights * admittance.real))
    folded = float(numpy.sum(weights * numpy.abs(admittance) ** 2)) - chopped ** 2
    if folded < 0:
        raise MeasureError("the bridge's admittance folds less power than its real part carries")
    frequency = numpy.asarray(spectra["frequency"], dtype=float)
    currents = {}
    for group, density in spectra["voltage"].items():
        density = numpy.asarray(density, dtype=float)
        currents[f"ota_{group}"] = conductance ** 2 * density + folded * density[-1]
    bridge = 2.0 * float(numpy.sum(weights * numpy.asarray(spectra["bridge_current"], dtype=float)))
    currents["bridge"] = numpy.full(len(frequency), bridge)
    currents["vcm"] = numpy.asarray(spectra["vcm_current"], dtype=float)
    return currents


def follows_signal(name):
    """True for the tail current's lines, which move the bridge phase and so
    are inverted with the drive like the signal."""
    return name.startswith("tail_current_")


def reset_run(work, deck_includes):
    """The reset bench's four runs at this corner, in a folder of their own,
    with this corner's header and cells in place of the deck's includes."""
    folder = os.path.join(work, "reset")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "reset.sp")
    open(path, "w").write(modulator.deck_at_corner(RESET_DECK, deck_includes))
    with open(os.path.join(folder, "reset.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", path], stdout=log, stderr=subprocess.STDOUT, cwd=folder)
    text = open(os.path.join(folder, "reset.log")).read()
    if result.returncode != 0 or "Error" in text or "simulation(s) aborted" in text:
        raise MeasureError(f"the reset runs failed, see {folder}/reset.log")
    figures.check_bias(figures.read_figure(text, "ib_ota1_ua"))
    return reset.residue_figures({name: reset.read_run(os.path.join(folder, f"{name}.txt")) for name in reset.RUNS})


def restart(residues):
    """The model's restart of each half from the reset's figures: the larger
    share of a charged start that is left, and the fixed injection in volts."""
    shares = [abs(residues[f"residue_{name}_uv"] * 1e-3 / residues[f"start_{name}_mv"])
              for name in ("positive", "negative")]
    if not all(0 <= share < 1 for share in shares):
        raise MeasureError(f"a reset leaves {max(shares):.3g} of its start")
    return {"reset_fraction": max(shares), "residue_first0": residues["injection_uv"] * 1e-6,
            "residue_first1": residues["injection_uv"] * 1e-6}


def read_codes(path, count):
    """A model run's codes, one a conversion, whole numbers of at least zero."""
    try:
        codes = numpy.loadtxt(path, dtype=float, ndmin=1)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read codes from {path}: {error}")
    if codes.ndim != 1 or len(codes) != count or not numpy.all((codes >= 0) & (codes == numpy.round(codes))):
        raise MeasureError(f"{path} does not hold {count} codes")
    return codes


def main():
    work = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    cells = os.environ["SIGNOFF_NETLIST"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    deck_includes = modulator.includes(header, cells, schematic=True)

    # the model at this corner from the block runs of the simulated core (the
    # extracted one where it is drawn), as the modulator bench builds it
    cells_text = open(cells).read()
    core = modulator.Core(modulator.is_flat(cells_text))
    core_text = cells_text if core.flat else open(modulator.CORE_BODY).read()
    values = modulator.bridge_values(core_text, core)
    blocks = modulator.block_runs(work, "simulated", modulator.includes(header, cells, schematic=not core.flat),
                                  values, modulator.loop_elements(core_text, core), temp, core)
    gains = modulator.gain_runs(work, deck_includes)
    blocks["offset_first"] = blocks["virtual_mean"] - blocks["state_mean"] / gains["gain_first"]
    parameters = modulator.model_parameters(values, blocks, gains, {"skew_drive": 0.0, "skew_dem": 0.0})
    base = modulator.model_run(work, dict(parameters, fast=1), "model_base")

    # the loading: the input resistance that gm sets moves as gm does; only
    # the balance is read, so the loop runs few decisions
    step = 0.01
    loaded = modulator.model_run(work, dict(parameters, r_input=parameters["r_input"] * (1 + step), decisions=64),
                                 "model_loading")
    slope = base["slope_per_k"]
    swing = abs(base["charge_ref1"] - base["charge_ref2"])
    if slope <= 0 or swing <= 0:
        raise MeasureError("the model gives no slope or no charge between the references")
    kelvin_per_amp = PERIOD / (swing * slope)
    r_gm = blocks["r_input"] - blocks["r_switch"]

    spectra = noise_spectra.spectra(work, deck_includes)
    kelvin_per_tail = (loaded["mu_balance"] - base["mu_balance"]) / (step * parameters["r_input"]) \
        * spectra["gm_exponent"] * r_gm / slope
    frequency = numpy.asarray(spectra["frequency"], dtype=float)

    # every source in K^2/Hz
    temperature = {name: density * kelvin_per_amp ** 2
                   for name, density in baseband_currents(spectra, base["conductance_baseband"]).items()}
    for group, density in spectra["tail"].items():
        temperature[f"tail_current_{group}"] = numpy.asarray(density, dtype=float) * kelvin_per_tail ** 2

    # the free-running stream, and the product's chopped conversions: what
    # enters after the bridge changes sign against the signal in the second
    # half, while the tail current moves the bridge phase itself and follows it
    conversion = resolution.Conversion(rtl.parameter(LOGIC, "HalfPeriods"), rtl.parameter(LOGIC, "ResetPeriods"),
                                       PERIOD)
    unchopped = {name: math.sqrt(resolution.filtered_power(frequency, density))
                 for name, density in temperature.items()}
    contributions = {name: math.sqrt(conversion.power(frequency, density, chopped=not follows_signal(name)))
                     for name, density in temperature.items()}
    total = math.sqrt(sum(value ** 2 for value in contributions.values()))
    total_unchopped = math.sqrt(sum(value ** 2 for value in unchopped.values()))

    # the same spectra as one equivalent current a drive period through the
    # chopped model; the tail current's share follows the drive's sign, as
    # the signal does
    half_length, reset_periods = conversion.half_length, conversion.reset_periods
    conversions = RECORD // (2 * half_length)
    length = 2 * conversions * (half_length + reset_periods)
    lowest = RATE / length
    above_record = math.sqrt(sum(conversion.power(frequency, density, not follows_signal(name), low=lowest)
                                 for name, density in temperature.items()))
    after = sum(density for name, density in temperature.items() if not follows_signal(name)) / kelvin_per_amp ** 2
    moving = sum(density for name, density in temperature.items() if follows_signal(name)) / kelvin_per_amp ** 2
    size = 1 << (2 * length - 1).bit_length()
    signs = numpy.where((numpy.arange(length) // (half_length + reset_periods)) % 2 == 1, -1.0, 1.0)
    samples = resolution.record(frequency, after, size, RATE, SEED)[:length] \
        + signs * resolution.record(frequency, moving, size, RATE, SEED + 1)[:length]
    noise_path = os.path.join(work, "noise_record.txt")
    numpy.savetxt(noise_path, samples, fmt="%.6e")
    residues = reset_run(work, modulator.includes(header, cells, schematic=not core.flat))
    framed = dict(parameters, half_length=half_length, reset_periods=reset_periods, chop=1,
                  decisions=2 * half_length * conversions, fast=1, **restart(residues))

    # the codes with the noise; without it every conversion from reset gives
    # the same code, so quantization is a fixed error, not noise
    codes_path = os.path.join(work, "codes.txt")
    modulator.model_run(work, dict(framed, codes_file=codes_path, noise_file=noise_path), "model_noisy")
    means = read_codes(codes_path, conversions) / (half_length * (half_length + 1))
    code_noise = resolution.rms(resolution.sinc2_output(means, conversion.rate)) / slope

    with open(os.path.join(work, "resolution_spectra.csv"), "w") as table:
        names = sorted(temperature)
        table.write("frequency_hz," + ",".join(f"{name}_mk_rthz" for name in names) + "\n")
        for k, f in enumerate(frequency):
            table.write(f"{f:.6g}," + ",".join(f"{math.sqrt(temperature[n][k]) * 1e3:.6g}" for n in names) + "\n")

    print(f"core_extracted = {int(core.flat)}")
    print(f"ib_ota1_ua = {blocks['reference_ua']:.4f}")
    print(f"mean_model = {base['mu_model']:.6f}")
    print(f"slope_per_k = {slope:.4e}")
    print(f"mk_per_uv = {kelvin_per_amp * base['conductance_baseband'] * 1e-3:.4f}")
    print(f"k_per_unit_tail = {kelvin_per_tail:.3f}")
    print(f"gm_exponent = {spectra['gm_exponent']:.3f}")
    hertz = noise_spectra.FREQUENCY.index(1.0)
    flicker = spectra["voltage"]["pair"][hertz] + spectra["voltage"]["loads"][hertz]
    print(f"ota_pair_1hz_nv = {math.sqrt(spectra['voltage']['pair'][hertz]) * 1e9:.1f}")
    print(f"ota_loads_1hz_nv = {math.sqrt(spectra['voltage']['loads'][hertz]) * 1e9:.1f}")
    print(f"ota_pair_loads_1hz_nv = {math.sqrt(flicker) * 1e9:.1f}")
    print(f"tail_bias_1hz_ppm = {math.sqrt(spectra['tail']['bias'][hertz]) * 1e6:.2f}")
    print(f"bridge_resistance_kohm = {(1 / spectra['bridge_admittance'][0]).real / 1e3:.2f}")
    print(f"half_length = {conversion.half_length}")
    print(f"reset_periods = {conversion.reset_periods}")
    print(f"code_rate_hz = {conversion.rate:.3f}")
    for name in sorted(contributions):
        print(f"{name}_mk = {contributions[name] * 1e3:.4f}")
        print(f"{name}_unchopped_mk = {unchopped[name] * 1e3:.4f}")
    # the tail current's lines are independent sources, so they add in power
    tail = math.sqrt(sum(value ** 2 for name, value in contributions.items() if follows_signal(name)))
    print(f"tail_current_mk = {tail * 1e3:.4f}")
    print(f"resolution_mk = {total * 1e3:.4f}")
    print(f"resolution_unchopped_mk = {total_unchopped * 1e3:.4f}")
    print(f"resolution_above_record_mk = {above_record * 1e3:.4f}")
    print(f"code_noise_mk = {code_noise * 1e3:.4f}")
    print(f"reset_residue_uv = {residues['residue_uv']:.3f}")
    print(f"reset_fraction = {framed['reset_fraction']:.3e}")
    print(f"reset_injection_uv = {residues['injection_uv']:.3f}")


if __name__ == "__main__":
    figures.run(main, "resolution bench", (subprocess.CalledProcessError,))
