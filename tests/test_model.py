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
    common = NETWORK[:3] + NETWORK[5:] + ["+decisions=1024", "+steps=2048"]
    low = figure(run(executable, "+c_series=2.3e-12", "+c_parallel=2.3e-12", *common)[1], "mu_model")
    high = figure(run(executable, "+c_series=2.6e-12", "+c_parallel=2.6e-12", *common)[1], "mu_model")
    assert 0.15 < low < high < 0.85


def test_warmer_resistors_raise_the_mean(executable):
    # a larger R lags the bridge, so the loop picks the later reference more often,
    # as the transistors do from ss_cold to ss_hot
    common = NETWORK + ["+alpha=8.9e-4", "+decisions=2048", "+steps=2048"]
    cold = figure(run(executable, *common, "+delta_temperature=-20")[1], "mu_model")
    warm = figure(run(executable, *common, "+delta_temperature=20")[1], "mu_model")
    assert warm > cold
    # about 8e-4 per kelvin of the plan, here with the loading and parasitics
    assert 3e-4 < (warm - cold) / 40 < 3e-3


def output_admittance(s):
    """Admittance into one half bridge's output end, the drive at ground, by the
    same chain matrices turned round."""
    section = R / SECTIONS
    parts = [series(section + R_INPUT)]
    for k in reversed(range(SECTIONS - 1)):
        parts.append(shunt(s * (C_SECTION + (C_NODE_OUT if k == SECTIONS - 2 else 0))))
        parts.append(series(section))
    parts.append(shunt(s * (C + C_NODE_X)))
    parts.append(series(1 / (s * C)))
    for k in reversed(range(SECTIONS)):
        parts.append(shunt(s * (C_END if k == SECTIONS - 1 else C_SECTION)))
        parts.append(series(section))
    a, b, c, d = chain(*parts)
    return d / b


QUICK = ["+steps=1024", "+decisions=2048"]


def test_baseband_conductance_is_the_chopped_output_admittance(executable):
    # a square wave chopped onto the bridge and back weighs harmonic n by 8/(pi n)^2
    r_vcm = 2e6
    code, text = run(executable, *NETWORK, *QUICK, f"+r_vcm={r_vcm}")
    assert code == 0
    expected = 1 / r_vcm + sum(8 / (math.pi * n) ** 2 * output_admittance(2j * math.pi * n / PERIOD).real
                               for n in range(1, 4001, 2))
    assert figure(text, "conductance_baseband") == pytest.approx(expected, rel=0.02, abs=0)


def test_phase_multiple_matches_the_hand_network(executable):
    # the model scales R and the input resistance together, as gm tracks 1/R
    global R, R_INPUT
    alpha = 8.9e-4
    code, text = run(executable, *NETWORK, *QUICK, f"+alpha={alpha}")
    assert code == 0
    nominal = (R, R_INPUT)
    phases = []
    try:
        for scale in (1 - alpha, 1 + alpha):
            R, R_INPUT = nominal[0] * scale, nominal[1] * scale
            phases.append(cmath.phase(transfer(2j * math.pi / PERIOD)))
    finally:
        R, R_INPUT = nominal
    expected = (phases[1] - phases[0]) / 2 / alpha
    assert -1.0 < expected < -0.3
    assert figure(text, "alpha_multiple") == pytest.approx(expected, rel=0.02)


def test_offset_moves_the_mean_by_its_charge(executable):
    plus = run(executable, *NETWORK, *QUICK, "+alpha=8.9e-4", "+offset_first=1e-3")[1]
    minus = run(executable, *NETWORK, *QUICK, "+alpha=8.9e-4", "+offset_first=-1e-3")[1]
    q1, q2 = figure(plus, "charge_ref1"), figure(plus, "charge_ref2")
    conductance = figure(plus, "conductance_baseband")
    expected = -1e-3 * conductance * PERIOD / (q1 - q2)
    assert figure(plus, "offset_mu") == pytest.approx(expected, rel=0.05)
    assert figure(minus, "offset_mu") == pytest.approx(-expected, rel=0.05)
    slope = figure(plus, "slope_per_k")
    assert 3e-4 < slope < 3e-3
    assert figure(plus, "offset_k") == pytest.approx(figure(plus, "offset_mu") / slope, rel=0.01)


def test_injected_current_shifts_the_mean(tmp_path, executable):
    current = 2e-7
    decisions = 4096
    path = tmp_path / "noise.txt"
    path.write_text(f"{current}\n" * (decisions + 32))
    bits = tmp_path / "bits.txt"
    code, text = run(executable, *NETWORK, "+steps=1024", f"+decisions={decisions}", f"+noise_file={path}",
                     f"+bits_file={bits}")
    assert code == 0
    q1, q2 = figure(text, "charge_ref1"), figure(text, "charge_ref2")
    expected = (q1 + current * PERIOD) / (q1 - q2)
    assert figure(text, "mu_model") == pytest.approx(expected, abs=2e-3)
    assert abs(expected - figure(text, "mu_balance")) > 0.02
    values = [int(line) for line in bits.read_text().split()]
    assert len(values) == decisions
    assert sum(values) / decisions == pytest.approx(figure(text, "mu_model"), abs=1e-6)


def test_short_or_missing_noise_file_fails(tmp_path, executable):
    path = tmp_path / "noise.txt"
    path.write_text("1e-9\n" * 10)
    code, text = run(executable, "+steps=1024", "+decisions=64", f"+noise_file={path}")
    assert code != 0 and "model_error = 1" in text
    code, text = run(executable, "+steps=1024", "+decisions=64", f"+noise_file={tmp_path / 'none.txt'}")
    assert code != 0 and "model_error = 1" in text


def test_second_integrator_leak_keeps_the_mean(executable):
    # a leaky second integrator still balances the first one's charge
    ideal = figure(run(executable, *NETWORK, *QUICK)[1], "mu_model")
    leaky = figure(run(executable, *NETWORK, *QUICK, "+gain_second=30")[1], "mu_model")
    assert leaky == pytest.approx(ideal, abs=0.01)


def test_first_integrator_gain_drains_the_state(executable):
    # a first OTA with little gain lets the virtual grounds carry the output,
    # so the state's charge drains through the bridge and the swing shrinks
    ideal = figure(run(executable, *NETWORK, *QUICK)[1], "swing_model")
    weak = figure(run(executable, *NETWORK, *QUICK, "+gain_first=2")[1], "swing_model")
    assert weak < 0.9 * ideal


def test_decision_at_a_time_loop_gives_the_same_bits(tmp_path, executable):
    decisions = 3000
    noise = tmp_path / "noise.txt"
    noise.write_text("".join(f"{3e-7 * math.sin(k / 7.0):.6e}\n" for k in range(decisions + 32)))
    common = [*NETWORK, "+steps=512", f"+decisions={decisions}", "+offset_first=2e-3", "+gain_first=60",
              "+gain_second=500", "+offset_comparator=1e-3", f"+noise_file={noise}"]
    slow, fast = tmp_path / "slow.txt", tmp_path / "fast.txt"
    assert run(executable, *common, f"+bits_file={slow}")[0] == 0
    code, text = run(executable, *common, f"+bits_file={fast}", "+fast=1")
    assert code == 0
    assert "swing_model" not in text
    assert fast.read_text() == slow.read_text()
    assert 0.3 < sum(int(bit) for bit in fast.read_text().split()) / decisions < 0.7


def test_phase_multiple_holds_over_the_range_from_either_end(executable):
    # alpha and its square as at the cold and the hot corner, each about its own temperature
    cold = run(executable, *NETWORK, "+steps=1024", "+decisions=64", "+sweep=1", "+temperature=-20",
               "+alpha=8.5e-4", "+alpha_square=8.3e-7")[1]
    scale = 1 + 8.5e-4 * 105 + 8.3e-7 * 105 ** 2
    hot_alpha = (8.5e-4 + 2 * 8.3e-7 * 105) / scale
    hot = run(executable, *NETWORK, "+steps=1024", "+decisions=64", "+sweep=1", "+temperature=85",
              f"+alpha={hot_alpha}", f"+alpha_square={8.3e-7 / scale}")[1]
    for name in ("multiple_at_m20", "multiple_at_70"):
        assert figure(cold, name) == pytest.approx(figure(hot, name), rel=0.01)
    assert figure(cold, "multiple_at_m20") == pytest.approx(figure(cold, "multiple_at_70"), rel=0.02)
    assert figure(cold, "slope_at_70") > figure(cold, "slope_at_m20") > 0


def lumped_multiple(u, k):
    """Phase slope over alpha of the lumped bridge loaded by kR, at u = omega R C."""
    shape = (u * (1 + k) - 1 / u) / (3 + 2 * k)
    return -(u * (1 + k) + 1 / u) / (3 + 2 * k) / (1 + shape ** 2)


def test_phase_multiple_of_the_lumped_bridge(executable):
    # no bodies and no node capacitance, so the ladder is plain series resistance
    k = 0.04
    bare = ["+c_section=0", "+c_end=0", "+c_node_x=0", "+c_node_out=0", f"+r_series={R}", f"+r_output={R}",
            f"+r_input={k * R}", "+alpha=8.9e-4", "+steps=2048", "+decisions=64"]
    multiples = {}
    for u, sections in ((0.7, 2), (0.7, 5), (3.0, 3)):
        c = u / (2 * math.pi / PERIOD * R)
        code, text = run(executable, *bare, f"+c_series={c}", f"+c_parallel={c}", f"+sections={sections}")
        assert code == 0
        multiples[(u, sections)] = figure(text, "alpha_multiple")
    assert multiples[(0.7, 2)] == pytest.approx(multiples[(0.7, 5)], abs=1e-4)
    for (u, sections), multiple in multiples.items():
        assert multiple == pytest.approx(lumped_multiple(u, k), rel=2e-3)
    # the closed form at u = 1 is off by 0.5 % at 0.7 and by 7 % at 3
    assert abs(lumped_multiple(0.7, k) - lumped_multiple(1.0, k)) > 0.003


FRAMED = [*NETWORK, "+alpha=8.9e-4", "+steps=512"]


def test_framed_mean_keeps_the_free_running_mean(executable):
    # Within a half, x1 at the end of slot 5 of period n (W(n), as charge) moves
    # by the charge of the selection made in period n - 1, so with ideal
    # integrators the code gives exactly
    #   code / (N(N + 1) / 2) - Q1 / (Q1 - Q2) = 2 (W(0) - mean of W(1..N)) / ((N + 1) (Q1 - Q2)).
    # Every W but the last is an x1 of the run, and the last one adds at most
    # one period's charge, so the error is within
    #   2 (2 c_int peak|x1| + max|Q| / N) / ((N + 1) |Q1 - Q2|),
    # and the free-running mean is within (2 c_int peak|x1| / |Q1 - Q2| + 1) / decisions of Q1 / (Q1 - Q2).
    decisions = 16384
    c_int = 24e-12
    free = run(executable, *FRAMED, f"+decisions={decisions}")[1]
    q1, q2 = figure(free, "charge_ref1"), figure(free, "charge_ref2")
    step = abs(q1 - q2)
    free_bound = (2 * c_int * 2 * figure(free, "swing_model") / step + 1) / decisions
    errors = {}
    for n in (256, 1024):
        code, text = run(executable, *FRAMED, f"+decisions={decisions}", f"+half_length={n}", "+chop=0")
        assert code == 0
        assert figure(text, "conversions") == decisions // (2 * n)
        assert figure(text, "mu_code_first") == pytest.approx(figure(text, "code_first") / (n * (n + 1)), abs=1e-6)
        error = figure(text, "mu_model") - figure(free, "mu_model")
        bound = 2 * (2 * c_int * 2 * figure(text, "swing_model") + max(abs(q1), abs(q2)) / n) / ((n + 1) * step)
        assert abs(error) <= bound + free_bound
        errors[n] = figure(text, "mu_model") - figure(text, "mu_balance")
    # W(0) and the mean of W settle, so the error falls as 1 / (N + 1)
    assert errors[256] != 0
    assert 0.15 < errors[1024] / errors[256] < 0.4


def test_chopping_removes_the_offset(executable):
    offset = 2e-3
    common = [*FRAMED, "+decisions=32768", "+half_length=512", "+fast=1", "+gain_first=170", "+gain_second=1700"]
    means = {}
    for chop in (0, 1):
        for value in (0.0, offset):
            code, text = run(executable, *common, f"+chop={chop}", f"+offset_first={value}")
            assert code == 0
            means[(chop, value)] = figure(text, "mu_model")
    plain = means[(0, offset)] - means[(0, 0.0)]
    chopped = means[(1, offset)] - means[(1, 0.0)]
    assert plain == pytest.approx(figure(text, "offset_mu"), rel=0.05)
    assert abs(chopped) * 20 < abs(plain)
    assert figure(text, "offset_mu_chopped") == pytest.approx(chopped, abs=2e-8)
    assert figure(text, "offset_k_chopped") == pytest.approx(
        figure(text, "offset_mu_chopped") / figure(text, "slope_per_k"), rel=2e-3)


def test_code_of_decisions_held_at_one(tmp_path, executable):
    # a threshold far below the integrator's reach makes every comparison a one,
    # so half 1 reads all zeros once its decisions are inverted
    n = 8
    bits = tmp_path / "bits.txt"
    codes = tmp_path / "codes.txt"
    held = [*FRAMED, "+offset_comparator=-1e12", f"+half_length={n}", f"+decisions={6 * n}"]
    code, text = run(executable, *held, f"+bits_file={bits}", f"+codes_file={codes}")
    assert code == 0
    assert figure(text, "charge_ref1") > figure(text, "charge_ref2")
    assert bits.read_text().split() == (["1"] * n + ["0"] * n) * 3
    assert codes.read_text().split() == ["36"] * 3
    assert figure(text, "code_first") == n * (n + 1) / 2
    assert figure(text, "mu_code_first") == pytest.approx(0.5, abs=1e-6)
    assert figure(text, "mu_plain_first") == pytest.approx(0.5, abs=1e-6)
    assert figure(text, "mu_model") == pytest.approx(0.5, abs=1e-6)
    code, text = run(executable, *held, "+chop=0")
    assert code == 0
    assert figure(text, "code_first") == n * (n + 1)
    assert figure(text, "mu_code_first") == pytest.approx(1.0, abs=1e-6)


CODE_BENCH = """`timescale 1ns / 1ps
module code_tb;
  pastel_model #(.Standalone(0)) model ();
  task automatic conversion(input int length, input string first, input string second);
    model.half_length = length;
    model.code_clear();
    for (int n = 0; n < length; n++) model.code_add(n, first[n] == "1");
    for (int n = 0; n < length; n++) model.code_add(n, second[n] == "1");
    $display("code = %0d", model.code_sum);
  endtask
  initial begin
    conversion(4, "1011", "0110");
    conversion(4, "1111", "1111");
    conversion(3, "001", "100");
    conversion(5, "00000", "00000");
    model.half_length = 2048;
    model.code_clear();
    model.code_add(2047, 1);
    model.code_add(0, 1);
    model.code_add(1, 0);
    $display("code = %0d", model.code_sum);
    model.r_ff = 2.0;
    model.r_2 = 1.0;
    model.reset_fraction = 0.25;
    model.residue_first1 = 0.1;
    model.residue_second1 = -0.05;
    model.x1 = 2.0;
    model.x2 = 1.0;
    model.select_ref2 = 1;
    model.loop_restart(1);
    $display("restart = %.6f %.6f %.6f %0d", model.x1, model.x2, model.y, model.select_ref2);
    $finish;
  end
endmodule
"""


def test_code_weights_and_restart(tmp_path):
    bench = tmp_path / "code_tb.sv"
    bench.write_text(CODE_BENCH)
    executable = tmp_path / "code_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(executable), str(bench),
                    os.path.join(ROOT, "model/pastel_model.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(executable)], capture_output=True, text=True)
    assert result.returncode == 0
    lines = result.stdout.split("\n")
    # weights N - n: 4 + 2 + 1 and 3 + 2; 2 x 10; 1 and 3; none; 1 and 2048
    assert [line for line in lines if line.startswith("code")] == [
        "code = 12", "code = 20", "code = 4", "code = 0", "code = 2049"]
    # x1 = 0.25 * 2 + 0.1, x2 = 0.25 * 1 - 0.05, y = x2 + 2 x1
    assert "restart = 0.600000 0.200000 1.400000 0" in lines


def test_framed_fast_loop_gives_the_same_decisions(tmp_path, executable):
    half, conversions, reset = 100, 5, 2
    noise = tmp_path / "noise.txt"
    noise.write_text("".join(f"{3e-7 * math.sin(k / 7.0):.6e}\n" for k in range(2 * conversions * (half + reset))))
    common = [*NETWORK, "+steps=512", f"+decisions={2 * conversions * half}", f"+half_length={half}",
              f"+reset_periods={reset}", "+offset_first=2e-3", "+gain_first=60", "+gain_second=500",
              "+offset_comparator=1e-3", f"+noise_file={noise}", "+residue_first0=0.01", "+residue_first1=-0.02",
              "+residue_second0=0.005", "+residue_second1=0.003", "+reset_fraction=0.1", "+skew_drive=3e-9",
              "+skew_drive_inverted=5e-9"]
    for pair in (1, 3):
        paths = {}
        for loop in ("slow", "fast"):
            paths[loop] = (tmp_path / f"bits_{loop}.txt", tmp_path / f"codes_{loop}.txt")
            code, text = run(executable, *common, f"+pair={pair}", f"+fast={int(loop == 'fast')}",
                             f"+bits_file={paths[loop][0]}", f"+codes_file={paths[loop][1]}")
            assert code == 0
        assert paths["fast"][0].read_text() == paths["slow"][0].read_text()
        assert paths["fast"][1].read_text() == paths["slow"][1].read_text()
        codes = [int(value) for value in paths["fast"][1].read_text().split()]
        assert len(codes) == conversions and len(set(codes)) > 1
        bits = [int(value) for value in paths["fast"][0].read_text().split()]
        assert len(bits) == 2 * conversions * half
        assert figure(text, "code_first") == codes[0]
        assert figure(text, "mu_plain_first") == pytest.approx(sum(bits[:2 * half]) / (2 * half), abs=1e-6)
        assert 0.3 < sum(codes) / (conversions * half * (half + 1)) < 0.7
    # one drive period short of the noise the run needs
    noise.write_text("1e-9\n" * (2 * conversions * (half + reset) - 1))
    code, text = run(executable, *common)
    assert code != 0 and "model_error = 1" in text


def test_reference_pairs_move_the_mean_by_half(executable):
    # pair 1 near the middle, so its quadrature lies between 67.5 and 112.5 degrees:
    # the references 22.5 degrees earlier put it at the later one (mean near 1),
    # 22.5 degrees later at the earlier one (mean near 0)
    printed = {}
    for pair in range(4):
        code, text = run(executable, *FRAMED, "+decisions=1024", f"+pair={pair}")
        assert code == 0
        printed[pair] = text
    balance = {pair: figure(text, "mu_balance") for pair, text in printed.items()}
    assert 0.4 < balance[1] < 0.6
    assert balance[0] - balance[1] == pytest.approx(0.5, abs=0.06)
    assert balance[2] - balance[1] == pytest.approx(-0.5, abs=0.06)
    assert figure(printed[0], "mu_model") > 0.95
    assert figure(printed[2], "mu_model") < 0.05
    # each reference rises in one slot whatever pair it belongs to
    for (pair, name), (other, other_name) in (((0, "charge_ref1"), (3, "charge_ref1")),
                                              ((0, "charge_ref2"), (2, "charge_ref1")),
                                              ((2, "charge_ref2"), (3, "charge_ref2"))):
        assert figure(printed[pair], name) == figure(printed[other], other_name)


@pytest.mark.parametrize("setting", ["+pair=4", "+pair=-1", "+half_length=-1", "+half_length=600",
                                     "+chop=2", "+reset_fraction=1.5", "+reset_periods=-1"])
def test_bad_framing_is_rejected(executable, setting):
    code, text = run(executable, "+steps=512", "+decisions=1024", setting)
    assert code != 0
    assert "model_error = 1" in text


def test_unwritable_codes_file_fails(tmp_path, executable):
    code, text = run(executable, "+steps=512", "+decisions=64", "+half_length=8",
                     f"+codes_file={tmp_path / 'none' / 'codes.txt'}")
    assert code != 0 and "model_error = 1" in text
