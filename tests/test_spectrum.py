import math

import numpy as np
import pytest

from tidmix import spectrum

START, WINDOW, STEP = 100e-9, 50e-9, 2e-12


def record(a1=4.0, a2=0.7, a3=-1.5, amplitudes=(0.02, 0.012), stop=160e-9):
    """A baseband polynomial driven by tones at 60 and 80 MHz, sampled like ngspice's steps."""
    steps = np.cumsum(np.random.default_rng(5).uniform(0.4, 1.0, int(stop / (0.7 * STEP)) + 10) * STEP)
    time = np.concatenate(([0.0], steps[steps < stop]))
    x = amplitudes[0] * np.cos(2 * np.pi * 60e6 * time) + amplitudes[1] * np.cos(2 * np.pi * 80e6 * time)
    return time, a1 * x + a2 * x**2 + a3 * x**3


def dbm(amplitude):
    return 10 * math.log10(amplitude**2 / (2 * 50) / 1e-3)


def test_recovers_second_order_coefficient_with_im3_present():
    time, output = record()
    first, second, im2 = spectrum.two_tone(time, output, START, WINDOW, 60e6, 80e6)
    assert abs(im2) == pytest.approx(0.7 * 0.02 * 0.012, rel=2e-3)
    assert im2.real > 0 and abs(im2.imag) < 1e-3 * abs(im2)


def test_sign_of_second_order_coefficient_is_kept():
    time, output = record(a2=-0.7)
    assert spectrum.two_tone(time, output, START, WINDOW, 60e6, 80e6)[2].real < 0


def test_iip2_of_a_known_polynomial():
    amplitude = 0.015
    time, output = record(a1=4.0, a2=0.1, a3=0.0, amplitudes=(amplitude, amplitude))
    first, second, im2 = spectrum.two_tone(time, output, START, WINDOW, 60e6, 80e6)
    expected = dbm(4.0 / 0.1)
    assert spectrum.iip2_dbm(dbm(amplitude), (first, second), im2) == pytest.approx(expected, abs=0.02)
    doubled = spectrum.iip2_dbm(dbm(amplitude), (first, second), 2 * im2)
    assert abs(doubled - expected) > 5


def test_tones_in_either_order_agree():
    time, output = record()
    forward = spectrum.two_tone(time, output, START, WINDOW, 60e6, 80e6)
    backward = spectrum.two_tone(time, output, START, WINDOW, 80e6, 60e6)
    assert forward[0] == pytest.approx(backward[1]) and forward[1] == pytest.approx(backward[0])
    assert forward[2] == pytest.approx(backward[2])
    assert abs(forward[0]) > abs(forward[1])


def test_truncated_record_fails():
    time, output = record(stop=130e-9)
    with pytest.raises(spectrum.RecordError):
        spectrum.two_tone(time, output, START, WINDOW, 60e6, 80e6)


def test_garbled_record_fails():
    time, output = record()
    output[len(output) // 2] = np.nan
    with pytest.raises(spectrum.RecordError):
        spectrum.two_tone(time, output, START, WINDOW, 60e6, 80e6)
    time, output = record()
    time[1000], time[1001] = time[1001], time[1000]
    with pytest.raises(spectrum.RecordError):
        spectrum.two_tone(time, output, START, WINDOW, 60e6, 80e6)


def test_coarse_record_fails():
    time, output = record()
    with pytest.raises(spectrum.RecordError):
        spectrum.two_tone(time[::8], output[::8], START, WINDOW, 60e6, 80e6)


def test_incoherent_frequency_is_refused():
    time, output = record()
    with pytest.raises(ValueError):
        spectrum.phasors(time, output, START, WINDOW, [65e6])


def test_wrdata_file_with_a_broken_line_fails(tmp_path):
    time, output = record()
    lines = [f"{t:.12e} {v:.12e}" for t, v in zip(time, output)]
    lines[500] = "1.0e-10 garbage"
    path = tmp_path / "out.data"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(spectrum.RecordError):
        spectrum.read_wrdata(path, 1)
    path.write_text("")
    with pytest.raises(spectrum.RecordError):
        spectrum.read_wrdata(path, 1)

