import cmath
import math

import numpy as np
import pytest

from tidmix import chain, fifth, model, spectrum

AMPLITUDE = chain.available_amplitude(-25.0)
PINS = (AMPLITUDE * cmath.exp(0.3j), 0.8 * AMPLITUDE * cmath.exp(-1.1j))
GAIN, F_OUT = 5.0, 60e6
A5 = 3e3
# These put 3 phi1 - 2 phi2 and phi1 + phi2 more than 90 degrees off 0, so a fit that left the chain's
# phase on, or took 2 phi1 - 3 phi2 off instead, gives the wrong sign.
CHAIN_PHASES = (0.8, 2.35)
PARAMETERS = {"gain": GAIN, "a_c": model.NO_COMPRESSION, "b2_0": 0.0, "f_out": F_OUT}


def record(a5, stop=chain.SETTLE + chain.WINDOW):
    """Output and pin of a chain with gain, output pole and a5 alone, on the bench's 2 ps grid from its window start."""
    time = np.arange(chain.SETTLE, stop + chain.STEP / 2, chain.STEP)
    since = time - chain.SETTLE
    pin = sum(np.real(phasor * np.exp(2j * np.pi * tone * since)) for phasor, tone in zip(PINS, chain.TONES))

    output = np.zeros_like(time)
    for phasor, offset, phase in zip(PINS, fifth.OFFSETS, CHAIN_PHASES):
        fundamental = GAIN * phasor * model.pole(offset, F_OUT) * cmath.exp(1j * phase)
        output += np.real(fundamental * np.exp(2j * np.pi * offset * since))
    beat = a5 * PINS[0] ** 3 * np.conj(PINS[1]) ** 2 * model.pole(fifth.BEAT, F_OUT)
    beat *= cmath.exp(1j * (3 * CHAIN_PHASES[0] - 2 * CHAIN_PHASES[1]))
    output += np.real(beat * np.exp(2j * np.pi * fifth.BEAT * since))
    return time, output, pin


def read(time, output, pin, tones=chain.TONES):
    """im2, pins, fundamentals and offsets, read as chain.two_tone reads them."""
    offsets = [tone - chain.LO for tone in tones]
    first, second, im2 = spectrum.two_tone(time, output, chain.SETTLE, chain.WINDOW, *offsets, max_step=chain.STEP)
    pins = spectrum.phasors(time, pin, chain.SETTLE, chain.WINDOW, tones, max_step=chain.STEP)
    return im2, pins, (first, second), offsets


# fit from a record

@pytest.mark.parametrize("a5", [A5, -A5])
def test_fit_recovers_a_known_a5(a5):
    im2, pins, fundamentals, offsets = read(*record(a5))
    assert fifth.coefficient(im2, pins, fundamentals, offsets, F_OUT) == pytest.approx(a5, rel=1e-3)


def test_tones_in_the_other_order_give_the_same_a5():
    figures = record(-A5)
    forward = fifth.coefficient(*read(*figures), F_OUT)
    backward = fifth.coefficient(*read(*figures, tones=chain.TONES[::-1]), F_OUT)
    assert backward == pytest.approx(forward, rel=1e-9) and backward == pytest.approx(-A5, rel=1e-3)


def test_truncated_or_garbled_record_fails():
    with pytest.raises(spectrum.RecordError):
        read(*record(A5, stop=chain.SETTLE + chain.WINDOW / 2))

    time, output, pin = record(A5)
    output[len(output) // 2] = math.nan
    with pytest.raises(spectrum.RecordError):
        read(time, output, pin)


@pytest.mark.parametrize("change", [{"im2": 0j}, {"im2": complex(math.nan, 0)}, {"pins": (PINS[0], 0j)},
                                    {"fundamentals": (1.0, 1.0, 1.0)}, {"fundamentals": (1.0, math.inf)},
                                    {"offsets": (70e6, 80e6)}, {"offsets": (60e6, 80e6, 100e6)}, {"f_out": 0.0}])
def test_bad_inputs_are_refused(change):
    given = {"im2": 1e-6j, "pins": PINS, "fundamentals": (0.1, 0.1j), "offsets": fifth.OFFSETS, "f_out": F_OUT, **change}
    with pytest.raises(ValueError):
        fifth.coefficient(**given)


# compiled model

def test_model_carries_a5_onto_the_beat(compiled, tmp_path):
    parameters = {**PARAMETERS, "a5": A5}
    model.run(parameters, model.stimulus(PINS, fifth.OFFSETS), tmp_path, model.MODEL_SETTLE + chain.WINDOW, model=compiled)
    time, output, _, _ = model.read_record(tmp_path / "model.data")
    result = model.two_tone_figures(time, output, fifth.OFFSETS)

    expected = A5 * fifth.product(PINS, fifth.OFFSETS) * model.pole(fifth.BEAT, F_OUT)
    assert abs(result.im2) == pytest.approx(abs(expected), rel=1e-2)
    assert abs(math.degrees(cmath.phase(result.im2 / expected))) < 2
    assert fifth.coefficient(result.im2, PINS, result.fundamentals, fifth.OFFSETS, F_OUT) == pytest.approx(A5, rel=1e-2)
