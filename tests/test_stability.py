"""Margins from a loop-gain record, and the bench's own copy of the bias with its loop opened."""

import numpy as np
import pytest
from scipy.optimize import brentq

from tidmix import stability

FREQUENCY = np.logspace(3, 10, 281)


def two_pole(gain, first, second, frequency=FREQUENCY):
    s = 1j * frequency
    return gain / ((1 + s / first) / (1 + 0j) * (1 + s / second))


def expected_margin(gain, first, second):
    crossover = brentq(lambda f: abs(two_pole(gain, first, second, np.array([f]))[0]) - 1, 1e3, 1e10)
    return 180 - np.degrees(np.arctan(crossover / first) + np.arctan(crossover / second)), crossover


@pytest.mark.parametrize("second", [3e6, 30e6, 300e6])
def test_two_pole_loop_gives_its_margin(second):
    phase_margin, crossover, gain_margin = stability.margins(FREQUENCY, two_pole(1000, 10e3, second))
    want_margin, want_crossover = expected_margin(1000, 10e3, second)
    assert phase_margin == pytest.approx(want_margin, abs=0.5)
    assert crossover == pytest.approx(want_crossover, rel=0.02)
    assert gain_margin is None


def test_three_pole_loop_gives_a_gain_margin():
    s = 1j * FREQUENCY
    loop = 100 / ((1 + s / 1e6) ** 3)
    phase_margin, _, gain_margin = stability.margins(FREQUENCY, loop)
    # phase reaches -180 at sqrt(3) MHz, where |T| = 100 / 8
    assert gain_margin == pytest.approx(-20 * np.log10(100 / 8), abs=0.2)
    assert phase_margin < 0


def test_loop_without_gain_fails():
    with pytest.raises(stability.LoopError):
        stability.margins(FREQUENCY, two_pole(0.5, 10e3, 30e6))


def test_positive_loop_fails():
    with pytest.raises(stability.LoopError):
        stability.margins(FREQUENCY, -two_pole(1000, 10e3, 30e6))


@pytest.mark.parametrize("damage", ["short", "nan", "order"])
def test_garbled_record_fails(damage):
    frequency, loop = FREQUENCY.copy(), two_pole(1000, 10e3, 30e6)
    if damage == "short":
        frequency, loop = frequency[:2], loop[:2]
    elif damage == "nan":
        loop[40] = np.nan
    else:
        frequency[[10, 11]] = frequency[[11, 10]]
    with pytest.raises(stability.LoopError):
        stability.margins(frequency, loop)


def test_overshoot_of_a_known_step():
    time = np.linspace(0, 2e-6, 4001)
    start, zeta, natural = 2e-7, 0.5, 2 * np.pi * 10e6
    after = np.clip(time - start, 0, None)
    damped = natural * np.sqrt(1 - zeta ** 2)
    response = 1 - np.exp(-zeta * natural * after) * (np.cos(damped * after) + zeta / np.sqrt(1 - zeta ** 2) * np.sin(damped * after))
    want = 100 * np.exp(-np.pi * zeta / np.sqrt(1 - zeta ** 2))
    assert stability.overshoot_pct(time, 0.3 + 0.01 * response, start) == pytest.approx(want, abs=0.3)
    assert stability.overshoot_pct(time, 0.3 - 0.01 * response, start) == pytest.approx(want, abs=0.3)


BIAS = """* bias
.subckt tidmix_bias vdd vss vb_gm vb_sq vb_bleed
xvt_pdiode pvt pvt vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
xvt_source vt pvt vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
xout0 vb_gm pvt vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
.ends
"""


def test_loop_is_opened_at_the_gate_of_the_source_only():
    body = stability.broken_bias(BIAS)
    assert ".subckt tidmix_bias_loop " in body
    assert "xvt_source vt pvt_loop vdd" in body
    assert "xout0 vb_gm pvt vdd" in body and "xvt_pdiode pvt pvt vdd" in body
    assert "Vloop pvt_loop pvt dc 0 ac 1\n.ends" in body


def test_bias_without_the_source_line_fails():
    with pytest.raises(stability.LoopError):
        stability.broken_bias(BIAS.replace("xvt_source vt pvt", "xvt_source vt pbias"))


def test_netlist_without_the_bias_fails():
    with pytest.raises(stability.LoopError):
        stability.broken_bias(BIAS.replace("tidmix_bias", "tidmix_other"))
