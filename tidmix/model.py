"""Baseband model of tidmix: the compiled Verilog-A, its card, its decks and its two-tone."""

import cmath
import math
from dataclasses import dataclass
from pathlib import Path

from . import chain, corr, ngspice, spectrum

SOURCE = chain.ROOT / "model" / "tidmix_model.va"
OSDI = chain.ROOT / "build" / "model" / "tidmix_model.osdi"

TRIM = [f"t_{side}{bit}" for side in "pn" for bit in corr.BITS]
NEEDED = ["gain", "a_c", "b2_0", "f_out"]
OPTIONAL = {"a5": 0.0, "b2_m": 0.0, "f_m": 1e6, "code": 0, **dict.fromkeys(TRIM, 0.0)}

MODEL_STEP = 50e-12
# The model's runs cost little, so they keep a settle long against its memory pole.
MODEL_SETTLE = 100e-9
BEAT = chain.TONES[1] - chain.TONES[0]
NO_COMPRESSION = 1e3


class ModelError(RuntimeError):
    """A model run or a parameter run that gave no usable figure."""


# model decks

def osdi(path=OSDI):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no compiled model at {path}; make builds it from {SOURCE}")
    return path


def model_card(name, parameters):
    """A .model line for tidmix_model, refusing unknown, missing or out-of-range parameters."""
    unknown = sorted(set(parameters) - set(NEEDED) - set(OPTIONAL))
    missing = [key for key in NEEDED if key not in parameters]
    if unknown or missing:
        raise ModelError(f"model parameters: unknown {unknown}, missing {missing}")
    values = {**OPTIONAL, **parameters}
    code = values["code"]
    if int(code) != code or not -31 <= code <= 31:
        raise ModelError(f"trim code {code} is not an integer in -31..31")
    for key, value in values.items():
        if not math.isfinite(value):
            raise ModelError(f"model parameter {key} = {value}")
    if values["a_c"] <= 0 or values["f_out"] <= 0 or values["f_m"] <= 0:
        raise ModelError("a_c, f_out and f_m must be positive")
    words = [f"code={int(code)}"] + [f"{key}={values[key]:.9e}" for key in values if key != "code"]
    return f".model {name} tidmix_model " + " ".join(words)


def stimulus(phasors, offsets):
    """Sources on xi and xq for tones of complex peak amplitude phasors at offsets from the LO (Hz)."""
    lines = []
    for axis, shift in (("xi", 90.0), ("xq", 0.0)):
        for index, (phasor, offset) in enumerate(zip(phasors, offsets)):
            top = axis if index == 0 else f"{axis}_{index}"
            bottom = "0" if index == len(phasors) - 1 else f"{axis}_{index + 1}"
            size, angle = abs(phasor), math.degrees(cmath.phase(phasor))
            if offset == 0:
                value = size * (math.cos if axis == "xi" else math.sin)(math.radians(angle))
                lines.append(f"V{axis}{index} {top} {bottom} {value:.9e}")
                continue
            # a tone below the LO turns the other way in the xi, xq plane
            phase = angle + shift if offset > 0 else -angle + (90.0 if axis == "xi" else 180.0)
            lines.append(f"V{axis}{index} {top} {bottom} sin(0 {size:.9e} {abs(offset):.9e} 0 0 {phase:.6f})")
    return "\n".join(lines)


def deck(parameters, stimulus_lines, stop, step=MODEL_STEP, model=None, name="model", title="two-tone"):
    """A deck of the compiled model driven by stimulus_lines on xi and xq, recording to NAME.data."""
    return "\n".join([
        f"* tidmix model, {title}",
        model_card("tidmix", parameters),
        "Nmix xi xq out_p out_n tidmix",
        stimulus_lines,
        f".tran {step:g} {stop:g} 0 {step:g}",
        ".control",
        f"pre_osdi {osdi(model or OSDI)}",
        "run",
        f"wrdata {name}.data v(out_p)-v(out_n) v(xi) v(xq)",
        ".endc",
        ".end",
        "",
    ])


def run(parameters, stimulus_lines, folder, stop, step=MODEL_STEP, model=None, name="model", title="two-tone"):
    """Run a model deck and return (time, differential output, xi, xq)."""
    folder = Path(folder).resolve()
    ngspice.run(deck(parameters, stimulus_lines, stop, step, model, name, title), folder, name)
    return read_record(folder / f"{name}.data")


def read_record(path):
    time, (output, xi, xq) = spectrum.read_wrdata(path, 3)
    return time, output, xi, xq


@dataclass
class ModelTwoTone:
    iip2_dbm: float
    fundamentals: tuple
    im2: complex


def two_tone(parameters, folder, pins, tone_dbm=-25.0, tones=chain.TONES, settle=MODEL_SETTLE, window=chain.WINDOW,
             step=MODEL_STEP, model=None, name="model_two_tone"):
    """The model's two-tone, read with the transistor benches' extractor.

    pins are the complex pin phasors of the two tones for tone_dbm available from 50 ohm.
    """
    offsets = [tone - chain.LO for tone in tones]
    time, output, _, _ = run(parameters, stimulus(pins, offsets), folder, settle + window, step, model, name,
                             f"two-tone at {tone_dbm:g} dBm")
    return two_tone_figures(time, output, offsets, tone_dbm, settle, window, step)


def two_tone_figures(time, output, offsets, tone_dbm=-25.0, settle=MODEL_SETTLE, window=chain.WINDOW, step=MODEL_STEP):
    first, second, im2 = spectrum.two_tone(time, output, settle, window, *offsets, max_step=step)
    return ModelTwoTone(spectrum.iip2_dbm(tone_dbm, (first, second), im2), (complex(first), complex(second)), complex(im2))


def iip2_from_model(parameters, folder, pins, tone_dbm=-25.0, **options):
    return two_tone(parameters, folder, pins, tone_dbm, **options).iip2_dbm


def pole(frequency, f_out):
    return 1 / complex(1, frequency / f_out)
