import cmath
import math

import pytest

from tidmix import beat_fit


def memory_phasors(beats, b2_0=-0.0137, b2_m=0.006, f_m=8e6, phase=3.0):
    return [cmath.rect(1, math.radians(phase)) * (b2_0 + b2_m / (1 + 1j * beat / f_m)) for beat in beats]


def test_fit_recovers_a_known_memory_and_predicts_the_check_beat():
    fit = beat_fit.fit_memory(beat_fit.FIT_BEATS, memory_phasors(beat_fit.FIT_BEATS))
    assert fit.memory
    assert (fit.b2_0, fit.b2_m, fit.f_m, fit.phase_deg) == pytest.approx((-0.0137, 0.006, 8e6, 3.0), rel=1e-6)
    assert fit.at(beat_fit.CHECK_BEAT) == pytest.approx(memory_phasors([beat_fit.CHECK_BEAT])[0], rel=1e-6)


def test_fit_keeps_the_sign_and_ignores_the_order_of_the_beats():
    beats = list(reversed(beat_fit.FIT_BEATS))
    fit = beat_fit.fit_memory(beats, memory_phasors(beats, b2_0=0.0137, b2_m=-0.006, phase=-40.0))
    assert (fit.b2_0, fit.b2_m, fit.f_m, fit.phase_deg) == pytest.approx((0.0137, -0.006, 8e6, -40.0), rel=1e-6)
    turned = beat_fit.fit_memory(beats, memory_phasors(beats, b2_0=0.0137, b2_m=-0.006, phase=140.0))
    assert (turned.b2_0, turned.b2_m) == pytest.approx((-0.0137, 0.006), rel=1e-6)


def test_fit_refuses_beats_that_all_lie_above_the_corner():
    beats = (10e6, 20e6, 40e6)
    with pytest.raises(beat_fit.FitError, match="above"):
        beat_fit.fit_memory(beats, memory_phasors(beats, f_m=2e6))


def test_fit_refuses_beats_that_all_lie_below_the_corner():
    beats = (1e6, 2e6, 4e6)
    with pytest.raises(beat_fit.FitError, match="below"):
        beat_fit.fit_memory(beats, memory_phasors(beats, b2_m=0.02, f_m=30e6))


def test_flat_phasors_give_no_memory_and_no_corner():
    phasors = [cmath.rect(0.0137, math.radians(angle)) for angle in (180.6, 178.1, 179.1)]
    fit = beat_fit.fit_memory(beat_fit.FIT_BEATS, phasors)
    assert not fit.memory and fit.b2_m == 0 and math.isnan(fit.f_m)
    assert fit.b2_0 == pytest.approx(-0.0137, rel=2e-3)
    assert fit.at(1e6) == pytest.approx(fit.at(40e6))


@pytest.mark.parametrize("beats, phasors", [
    ((5e6, 20e6), memory_phasors((5e6, 20e6))),
    (beat_fit.FIT_BEATS, memory_phasors(beat_fit.FIT_BEATS)[:2]),
    (beat_fit.FIT_BEATS, [0.01, complex("nan"), 0.01j]),
    ((5e6, 5e6, 40e6), memory_phasors((5e6, 5e6, 40e6))),
    ((-5e6, 20e6, 40e6), memory_phasors((5e6, 20e6, 40e6))),
])
def test_fit_refuses_short_or_garbled_beats(beats, phasors):
    with pytest.raises(beat_fit.FitError):
        beat_fit.fit_memory(beats, phasors)
