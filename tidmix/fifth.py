"""The model's a5 from the fifth-order product 3 f1 - 2 f2 on the beat of a two-tone without mismatch."""

import cmath
import math

import numpy as np

from . import chain, model

OFFSETS = tuple(tone - chain.LO for tone in chain.TONES)
BEAT = chain.TONES[1] - chain.TONES[0]


def cubed_first(offsets, beat=BEAT):
    """The two tones' indices as (cubed, squared), the order in which 3 f1 - 2 f2 falls on the beat."""
    if len(offsets) != 2 or not all(math.isfinite(value) and value > 0 for value in (*offsets, beat)):
        raise ValueError(f"offsets {offsets} and beat {beat} must be two tones above the LO and a positive beat")
    for first, second in ((0, 1), (1, 0)):
        if abs(3 * offsets[first] - 2 * offsets[second] - beat) <= 1e-6 * beat:
            return first, second
    raise ValueError(f"3 f1 - 2 f2 of tones at {offsets[0]:g} and {offsets[1]:g} Hz misses the {beat:g} Hz beat")


def product(pins, offsets, beat=BEAT):
    """Phasor of |x|^4 Re(x) at the beat: P1^3 conj(P2)^2."""
    first, second = cubed_first(offsets, beat)
    return pins[first] ** 3 * np.conj(pins[second]) ** 2


def coefficient(im2, pins, fundamentals, offsets, f_out, beat=BEAT):
    """Real a5 from the chain's phasor at the beat, its pin phasors and its fundamentals at offsets from the LO.

    Its size is that of im2, and its sign that of im2's real part once the chain's own phase at each
    tone is turned onto the model's.
    """
    if len(pins) != 2 or len(fundamentals) != 2:
        raise ValueError(f"{len(pins)} pin phasors and {len(fundamentals)} fundamentals, expected 2 of each")
    values = np.asarray([im2, *pins, *fundamentals], dtype=complex)
    if not (np.all(np.isfinite(values)) and np.all(values != 0)):
        raise ValueError(f"im2, pins and fundamentals must be finite and not zero: {values}")
    if not (math.isfinite(f_out) and f_out > 0):
        raise ValueError(f"output pole {f_out} Hz")

    first, second = cubed_first(offsets, beat)
    phases = [cmath.phase(fundamentals[k] / (pins[k] * model.pole(offsets[k], f_out))) for k in range(2)]
    rotation = cmath.exp(1j * (3 * phases[first] - 2 * phases[second]))
    reference = complex(product(pins, offsets, beat)) * model.pole(beat, f_out) * rotation
    return math.copysign(abs(im2) / abs(reference), (im2 / reference).real)
