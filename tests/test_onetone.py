import math

import numpy as np
import pytest

from tidmix import chain, onetone, spectrum

STEP = 1e-12
LO_MEAN = 4.9e-3
SHIFT = 81e-6
PIN = 19.4e-3 * complex(math.cos(0.7), math.sin(0.7))
GAIN = 5.2


def record(tone, step=STEP, shift=SHIFT):
    """Output and pin of one run: LO ripple about a mean, and with the tone its IF image and the shift."""
    stop = onetone.SETTLE + (onetone.WINDOW if tone else onetone.LO_WINDOW)
    time = np.arange(0, stop + step / 2, step)
    ripple = 40e-3 * np.cos(2 * math.pi * 2 * chain.LO * time)
    output = LO_MEAN + ripple
    pin = 2e-3 * np.cos(2 * math.pi * chain.LO * time)
    if tone:
        output = output + shift + GAIN * abs(PIN) * np.cos(2 * math.pi * onetone.IF * time - 1.1)
        pin = pin + abs(PIN) * np.cos(2 * math.pi * onetone.TONE * time + math.atan2(PIN.imag, PIN.real))
    return time, [output, pin, np.full_like(time, -4.8e-3)]


def test_shift_in_either_order():
    quiet, loud = record(False), record(True)
    for found in (onetone.read(quiet, loud), onetone.read(loud, quiet)):
        assert found.shift == pytest.approx(SHIFT, rel=1e-3)
        assert found.lo_mean == pytest.approx(LO_MEAN, rel=1e-4)
        assert abs(found.pin) == pytest.approx(abs(PIN), rel=1e-4)
        assert found.gain == pytest.approx(GAIN, rel=1e-3)
        assert found.b2 == pytest.approx(SHIFT / abs(PIN) ** 2, rel=1e-3)
        assert found.supply_ma == pytest.approx(4.8, rel=1e-6)


def test_negative_shift_keeps_its_sign():
    assert onetone.read(record(False), record(True, shift=-SHIFT)).shift == pytest.approx(-SHIFT, rel=1e-3)


def test_two_runs_with_the_tone_are_refused():
    with pytest.raises(spectrum.RecordError):
        onetone.read(record(True), record(True))


def test_two_runs_without_the_tone_are_refused():
    with pytest.raises(spectrum.RecordError):
        onetone.read(record(False), record(False))


def test_truncated_record_fails():
    time, columns = record(True)
    keep = time < onetone.SETTLE + 0.5 * onetone.WINDOW
    with pytest.raises(spectrum.RecordError):
        onetone.read(record(False), (time[keep], [column[keep] for column in columns]))


def test_garbled_record_fails():
    time, (output, pin, supply) = record(True)
    output = output.copy()
    output[len(output) // 2] = np.nan
    with pytest.raises(spectrum.RecordError):
        onetone.read(record(False), (time, [output, pin, supply]))


def test_coarse_record_fails():
    with pytest.raises(spectrum.RecordError):
        onetone.read(record(False, step=5e-12), record(True, step=5e-12))


def test_truncated_run_without_the_tone_fails():
    time, columns = record(False)
    keep = time < onetone.SETTLE + 0.5 * onetone.LO_WINDOW
    with pytest.raises(spectrum.RecordError):
        onetone.read((time[keep], [column[keep] for column in columns]), record(True))


def test_window_holds_whole_periods():
    assert onetone.WINDOW * chain.LO == pytest.approx(round(onetone.WINDOW * chain.LO), abs=1e-9)
    assert onetone.WINDOW * onetone.TONE == pytest.approx(round(onetone.WINDOW * onetone.TONE), abs=1e-9)
    assert 10 ** (onetone.TONE_DBM / 10) == pytest.approx(2 * 10 ** (-25 / 10))


def test_deck_raises_the_tone_between_runs():
    text = onetone.analysis()
    amplitude = 2 * chain.available_amplitude(onetone.TONE_DBM)
    runs = [float(line.split()[2]) for line in text.splitlines() if line.startswith("tran ")]
    assert runs == pytest.approx([onetone.SETTLE + onetone.LO_WINDOW, onetone.SETTLE + onetone.WINDOW], rel=1e-5)
    assert text.index("wrdata lo_only") < text.index("alter @vrf1[sin]") < text.index("wrdata one_tone")
    assert f"{amplitude:.6e}" in text
    assert "sin(0 0 " in onetone.sources()
