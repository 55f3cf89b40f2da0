import pytest

from measure import conversion
from measure.waveform import MeasureError


def square(times, high):
    return (times, [1.8 if high(t) else 0.0 for t in times])


TIMES = [k * 1e-9 for k in range(0, 400)]


def strobes(first, count, spacing):
    return square(TIMES, lambda t: any(first + k * spacing <= t < first + k * spacing + 5e-9 for k in range(count)))


def test_decisions_are_grouped_by_the_half_that_holds_them():
    strobe = strobes(10e-9, 6, 40e-9)
    bits = square(TIMES, lambda t: 50e-9 <= t < 90e-9 or t >= 210e-9)
    half = square(TIMES, lambda t: 120e-9 <= t < 300e-9)
    groups = conversion.decisions_by_half(strobe, bits, half, 0.9, 2e-9)
    assert groups == [(0, [0, 1, 0]), (1, [0, 0, 1])]


def test_code_weights_each_half_n_minus_n():
    # N = 3: weights 3, 2, 1 in each half
    assert conversion.code([(0, [1, 0, 0]), (1, [0, 0, 1])], 3) == 3 + 1
    assert conversion.code([(0, [0, 0, 1]), (1, [1, 1, 0])], 3) == 1 + 3 + 2
    assert conversion.code([(0, [1, 1, 1]), (1, [1, 1, 1])], 3) == 12


@pytest.mark.parametrize("groups", [
    [(0, [1, 0, 0])],
    [(1, [1, 0, 0]), (0, [1, 0, 0])],
    [(0, [1, 0]), (1, [1, 0, 0])],
    [(0, [1, 0, 0, 1]), (1, [1, 0, 0])],
])
def test_a_partial_or_disordered_conversion_has_no_code(groups):
    with pytest.raises(MeasureError):
        conversion.code(groups, 3)


def test_decoded_mean_and_its_range():
    assert conversion.decoded(6, 3) == pytest.approx(0.5)
    assert conversion.decoded(12, 3) == pytest.approx(1.0)
    for value in (-1, 13):
        with pytest.raises(MeasureError):
            conversion.decoded(value, 3)


def test_bus_is_read_most_significant_first():
    high = ([0.0, 1.0], [1.8, 1.8])
    low = ([0.0, 1.0], [0.0, 0.0])
    assert conversion.bus_value([high, low, low], 0.5, 0.9) == 4
    assert conversion.bus_value([low, low, high], 0.5, 0.9) == 1
    with pytest.raises(MeasureError):
        conversion.bus_value([], 0.5, 0.9)
    with pytest.raises(MeasureError):
        conversion.bus_value([high], 2.0, 0.9)


def test_patterns_rise_on_the_previous_decision_and_fall_on_their_own():
    assert conversion.patterns([1, 0, 0, 1]) == [(0, 1), (1, 0), (0, 0), (0, 1)]


def test_the_offset_is_what_does_not_follow_the_drive():
    # each pattern's own share, inverted in half 1, on top of 30 uV; the halves
    # hold the patterns in unequal numbers, as a loop does
    share = {(0, 0): 5.4e-3, (0, 1): 0.5e-3, (1, 0): -1.0e-3, (1, 1): -5.3e-3}
    mix = {0: [(0, 0), (0, 1), (1, 1), (1, 0)] * 5 + [(0, 0)] * 6, 1: [(1, 1), (1, 0), (0, 0), (0, 1)] * 4}
    periods = []
    for half, sign in ((0, 1.0), (1, -1.0)):
        for k, pattern in enumerate(mix[half]):
            periods.append((half, pattern, 30e-6 + sign * share[pattern] + (1e-6 if k % 2 else -1e-6)))
    assert conversion.chopped_offset(periods) == pytest.approx(30e-6, abs=1.5e-6)
    plain = sum(value for _, _, value in periods) / len(periods)
    assert abs(plain - 30e-6) > 100e-6
    # the same periods with the halves swapped give the same offset
    swapped = [(1 - half, pattern, value) for half, pattern, value in periods]
    assert conversion.chopped_offset(swapped) == pytest.approx(30e-6, abs=1.5e-6)


def test_an_offset_needs_a_pattern_seen_in_both_halves():
    with pytest.raises(MeasureError):
        conversion.chopped_offset([(0, (0, 1), 1e-3), (0, (0, 1), 1e-3), (1, (1, 1), 1e-3), (1, (1, 1), 1e-3)])
    with pytest.raises(MeasureError):
        conversion.chopped_offset([(2, (0, 1), 1e-3)])
