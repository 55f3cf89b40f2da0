import cmath
import math
import os
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

VDD = 1.8
R = 120e3
C = 2.5e-12
PERIOD = 2e-6
SECTIONS = 5
C_SECTION = 60e-15
C_END = 30e-15
C_NODE_X = 90e-15
C_NODE_OUT = 40e-15
R_INPUT = 2000.0
NETWORK = [f"+vdd={VDD}", f"+r_series={R}", f"+r_output={R}", f"+c_series={C}", f"+c_parallel={C}",
           f"+c_section={C_SECTION}", f"+c_end={C_END}", f"+c_node_x={C_NODE_X}", f"+c_node_out={C_NODE_OUT}",
           f"+r_input={R_INPUT}", f"+sections={SECTIONS}"]


def chain(*matrices):
    a, b, c, d = 1, 0, 0, 1
    for (e, f, g, h) in matrices:
        a, b, c, d = a * e + b * g, a * f + b * h, c * e + d * g, c * f + d * h
    return a, b, c, d


def series(impedance):
    return (1, impedance, 0, 1)


def shunt(admittance):
    return (1, 0, admittance, 1)


def transfer(s):
    """Output current over drive voltage of one half bridge, by two-port chain
    matrices of the same lumped network, the output shorted to the virtual ground."""
    section = R / SECTIONS
    parts = []
    for k in range(SECTIONS):
        parts.append(series(section))
        parts.append(shunt(s * (C_END if k == SECTIONS - 1 else C_SECTION)))
    parts.append(series(1 / (s * C)))
    parts.append(shunt(s * (C + C_NODE_X)))
    for k in range(SECTIONS - 1):
        parts.append(series(section))
        parts.append(shunt(s * (C_SECTION + (C_NODE_OUT if k == SECTIONS - 2 else 0))))
    parts.append(series(section + R_INPUT))
    return 1 / chain(*parts)[1]


def hand_current(t):
    """The square drive as a sum of odd sine harmonics through the network."""
    total = 0.0
    for k in range(1, 20001, 2):
        admittance = transfer(1j * 2 * math.pi * k / PERIOD)
        amplitude = 2 * VDD / (math.pi * k)
        total += amplitude * abs(admittance) * math.sin(2 * math.pi * k * t / PERIOD + cmath.phase(admittance))
    return total


@pytest.fixture(scope="module")
def executable(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(path), os.path.join(ROOT, "model/pastel_model.sv")], check=True)
    return str(path)


def run(executable, *arguments):
    result = subprocess.run(["vvp", "-n", executable, *arguments], capture_output=True, text=True)
    return result.returncode, result.stdout


def figure(text, name):
    for line in text.split("\n"):
        if line.startswith(name + " = "):
            return float(line.split("=")[1])
    raise AssertionError(f"no {name} in {text!r}")


def test_bridge_current_at_one_phase_matches_hand_value(executable):
    code, text = run(executable, *NETWORK, "+probe_time=0.6e-6", "+decisions=64")
    assert code == 0
    expected = hand_current(0.6e-6)
    assert abs(expected) > 1e-6
    assert figure(text, "current_probe") == pytest.approx(expected, rel=0.01)


def test_half_period_later_the_current_is_reversed(executable):
    code, text = run(executable, *NETWORK, "+probe_time=1.6e-6", "+decisions=64")
    assert code == 0
    assert figure(text, "current_probe") == pytest.approx(-hand_current(0.6e-6), rel=0.01)


def test_negative_capacitance_is_rejected(executable):
    code, text = run(executable, "+c_section=-1e-15", "+decisions=64")
    assert code != 0
    assert "model_error = 1" in text


def test_body_capacitance_raises_the_mean(executable):
    bare = [f"+vdd={VDD}", f"+c_series={C}", f"+c_parallel={C}", "+c_section=0", "+c_end=0", "+c_node_x=30e-15",
            "+c_node_out=0", f"+r_input={R_INPUT}", "+decisions=1024"]
    with_body = figure(run(executable, *NETWORK, "+decisions=1024")[1], "mu_model")
    without = figure(run(executable, *bare)[1], "mu_model")
    assert 0.05 < with_body - without < 0.2


def test_mean_rises_with_capacitance(executable):
    common = NETWORK[:3] + NETWORK[5:] + ["+decisions=1024", "+steps=2048", "+settle_periods=8"]
    low = figure(run(executable, "+c_series=2.3e-12", "+c_parallel=2.3e-12", *common)[1], "mu_model")
    high = figure(run(executable, "+c_series=2.6e-12", "+c_parallel=2.6e-12", *common)[1], "mu_model")
    assert 0.15 < low < high < 0.85


def test_warmer_resistors_raise_the_mean(executable):
    # a larger R lags the bridge, so the loop picks the later reference more often,
    # as the transistors do from ss_cold to ss_hot
    common = NETWORK + ["+alpha=8.9e-4", "+decisions=2048", "+steps=2048", "+settle_periods=8"]
    cold = figure(run(executable, *common, "+delta_temperature=-20")[1], "mu_model")
    warm = figure(run(executable, *common, "+delta_temperature=20")[1], "mu_model")
    assert warm > cold
    # about 8e-4 per kelvin of the plan, here with the loading and parasitics
    assert 3e-4 < (warm - cold) / 40 < 3e-3
