import math

import pytest

from measure import loopgain
from measure.waveform import MeasureError


def two_crossing(frequency):
    """A loop that rises through 0 dB near 0.01 Hz and falls through it near 3 MHz."""
    s = 1j * frequency
    return 1000 * (s / 10) / (1 + s / 10) / ((1 + s / 1e4) * (1 + s / 1e6))


FREQUENCIES = [10 ** (k / 50) for k in range(-150, 450)]


def test_phase_margin_at_the_last_downward_crossing():
    margin, frequency = loopgain.phase_margin(FREQUENCIES, [two_crossing(f) for f in FREQUENCIES], 2)
    # above 10 Hz the loop is 1000 / ((1 + jf/1e4)(1 + jf/1e6)); at |T| = 1 the lag is 161.8 degrees
    assert frequency == pytest.approx(3.084e6, rel=0.01)
    assert margin == pytest.approx(18.2, abs=0.3)


def test_unexpected_crossing_count_fails():
    gains = [two_crossing(f) for f in FREQUENCIES]
    with pytest.raises(MeasureError):
        loopgain.phase_margin(FREQUENCIES, gains, 1)


def test_single_pole_loop_has_ninety_degrees():
    gains = [100 / (1 + 1j * f / 1e3) for f in FREQUENCIES]
    margin, frequency = loopgain.phase_margin(FREQUENCIES, gains, 1)
    assert margin == pytest.approx(90.6, abs=0.2)
    assert frequency == pytest.approx(1e5, rel=0.01)


def test_positive_feedback_gives_a_negative_margin():
    gains = [-100 / (1 + 1j * f / 1e3) for f in FREQUENCIES]
    margin, _ = loopgain.phase_margin(FREQUENCIES, gains, 1)
    assert margin == pytest.approx(-89.4, abs=0.2)


def test_tian_of_a_resistive_loop():
    # amplifier out = -100 v(x) through 1 kohm into 10 kohm: T = 100 * 10/11
    assert loopgain.tian(-0.00989120, 0.99010880, -0.999011) == pytest.approx(90.909, rel=1e-3)


@pytest.mark.parametrize("frequencies, gains", [
    ([1.0], [2.0]),
    ([1.0, 2.0], [2.0]),
    ([2.0, 1.0], [2.0, 0.5]),
    ([1.0, 2.0], [2.0, 0.0]),
])
def test_garbled_input_fails(frequencies, gains):
    with pytest.raises(MeasureError):
        loopgain.phase_margin(frequencies, gains, 1)
