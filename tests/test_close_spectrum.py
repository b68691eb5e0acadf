import cmath
import math

import numpy as np
import pytest

from tidmix import beat_fit, close_spectrum, corr, spectrum, trim


def test_beat_fit_b2_lands_on_the_array_axis_with_its_quadrature_reported():
    pins = (cmath.rect(0.0166, -1.79), cmath.rect(0.0165, -1.78))
    gates = (cmath.rect(0.030, 0.4), cmath.rect(0.0298, 0.2))
    measured = {bit: bit * 5.7e-6 * cmath.rect(1, math.radians(177)) for bit in corr.BITS}
    measured |= {-bit: -value for bit, value in measured.items()}
    frame = trim.make_frame(pins, measured, 500e6)
    loads = {beat_fit.LOAD_REFERENCE: 250.0 + 0j, trim.BEAT: 250.0 * trim.pole(trim.BEAT, 500e6)}
    record = trim.Record(pins, gates, (0j, 0j), 0j)
    choice = trim.Choice(14, None, record, measured, frame, {"gain": 4.7, "a_c": 1e3, "f_out": 500e6}, {}, 0)
    # a memoryless b2 whose transistor phasor lies exactly along the array's positive weights
    along = measured[1] / (2 * gates[1] * gates[0].conjugate() * trim.pole(trim.BEAT, 500e6))
    fit = beat_fit.BeatFit(abs(along), 0.0, math.nan, math.degrees(cmath.phase(along)), False, 0.0, 0.0)
    parameters, angle = close_spectrum.spectrum_parameters(choice, fit, record, loads)
    assert angle == pytest.approx(0, abs=1e-6)
    assert parameters["b2_0"] == pytest.approx(frame.b2(measured[1]).real, rel=1e-9)
    assert parameters["b2_m"] == 0
    turned = beat_fit.BeatFit(abs(along), 0.0, math.nan, math.degrees(cmath.phase(along)) + 90, False, 0.0, 0.0)
    parameters, angle = close_spectrum.spectrum_parameters(choice, turned, record, loads)
    assert angle == pytest.approx(90, abs=1e-6)
    assert abs(parameters["b2_0"]) < 1e-9 * abs(frame.b2(measured[1]))


def test_window_spectrum_reads_tone_amplitudes():
    time = np.linspace(0, 3e-6, 20001)
    values = 0.08 * np.cos(2 * np.pi * 4e6 * time) - 2e-5 * np.sin(2 * np.pi * 1e6 * time)
    frequencies, amplitudes = close_spectrum.window_spectrum(time, values, 1e-6, 2e-6, 0.15e-9)
    assert amplitudes[np.argmin(abs(frequencies - 4e6))] == pytest.approx(0.08, rel=1e-6)
    assert amplitudes[np.argmin(abs(frequencies - 1e6))] == pytest.approx(2e-5, rel=1e-3)
    assert amplitudes[np.argmin(abs(frequencies - 2e6))] < 1e-9
    with pytest.raises(spectrum.RecordError):
        close_spectrum.window_spectrum(time[:12000], values[:12000], 1e-6, 2e-6, 0.15e-9)
