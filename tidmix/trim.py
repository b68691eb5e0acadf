"""Trim code that the model chooses at the bench's beat, from the chain at code 0 and the array alone."""

import cmath
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import chain, corr, model, model_blocks, ngspice, spectrum

CODES = range(-31, 32)
BEAT = corr.BEAT
TONE_DBM = -25.0

CLOSE_TONES = (chain.LO + 4e6, chain.LO + 5e6)
CLOSE_WINDOW = 1e-6


# transistor records

@dataclass
class Record:
    pins: tuple
    gates: tuple
    fundamentals: tuple
    im2: complex


def read_run(folder, tones=chain.TONES, window=chain.WINDOW):
    """Pin, gate and output phasors of one chain two-tone, from the record in its run folder."""
    time, (output, pin, gate, *_) = spectrum.read_wrdata(Path(folder) / "two_tone.data", 11)
    intermediate = [tone - chain.LO for tone in tones]
    first, second, im2 = spectrum.two_tone(time, output, chain.SETTLE, window, *intermediate, max_step=chain.STEP)
    pins = spectrum.phasors(time, pin, chain.SETTLE, window, tones, max_step=chain.STEP)
    gates = spectrum.phasors(time, gate, chain.SETTLE, window, tones, max_step=chain.STEP)
    return Record(tuple(complex(value) for value in pins), tuple(complex(value) for value in gates),
                  (complex(first), complex(second)), complex(im2))


# model frame and parameters

def pole(frequency, corner):
    return 1 / (1 + 1j * frequency / corner)


@dataclass
class Frame:
    """Output phasors at the beat as b2 per |x|^2 along the array's axis, and back."""
    scale: complex
    axis: complex

    def b2(self, phasor):
        return phasor / self.scale / self.axis

    def transistor(self, model_phasor):
        return model_phasor * self.axis


def make_frame(pins, weights, f_out, beat=BEAT):
    """The model, driven with these pin phasors, gives scale * b2 at the beat."""
    scale = 2 * pins[1] * pins[0].conjugate() * pole(beat, f_out)
    span = sum(weights[bit] - weights[-bit] for bit in corr.BITS) / scale
    if span == 0:
        raise ValueError("the array's bit weights add up to nothing")
    return Frame(scale, span / abs(span))


def split_phasor(b2, beat, f_m):
    """Real b2_0 and b2_m such that b2_0 + b2_m / (1 + j beat / f_m) is the complex b2."""
    ratio = beat / f_m
    b2_m = -b2.imag * (1 + ratio**2) / ratio
    return b2.real - b2_m / (1 + ratio**2), b2_m


def trim_parameters(untrimmed, weights, frame, beat=BEAT):
    """b2 and bit weights for the model from the code-0 IM2 and the array's weights at one beat."""
    # One complex phasor fixes two of b2_0, b2_m and f_m, so f_m is held at the beat and the parts in
    # phase and at right angles to the array give b2_0 and b2_m exactly. Whether the quadrature is
    # memory, a fixed angle or the fifth-order product in the 20 MHz bin is left out, and the 1 MHz
    # figures take it as a low-pass term with its corner at 20 MHz.
    b2_0, b2_m = split_phasor(frame.b2(untrimmed), beat, beat)
    parameters = {"b2_0": b2_0, "b2_m": b2_m, "f_m": beat}
    for bit in corr.BITS:
        parameters[f"t_p{bit}"] = frame.b2(weights[bit]).real
        parameters[f"t_n{bit}"] = frame.b2(weights[-bit]).real
    return parameters


def least_code(im2):
    """The code with the least IM2; of two equal ones the smaller code wins."""
    if not im2:
        raise ValueError("no codes to choose from")
    for code, value in im2.items():
        if not np.isfinite(value):
            raise ValueError(f"code {code} has no finite IM2")
    return min(im2, key=lambda code: (abs(im2[code]), abs(code), code))


def chain_gain(record, f_out):
    """Model gain at low IF from the chain's two tones, with the output pole taken off."""
    gains = [abs(output / pin) / abs(pole(tone - chain.LO, f_out))
             for output, pin, tone in zip(record.fundamentals, record.pins, chain.TONES)]
    return sum(gains) / len(gains)


# model runs

def coherent_window(frequencies):
    step = 0
    for frequency in frequencies:
        step = math.gcd(step, int(round(frequency)))
    return 1 / step


def run_model(folder, name, parameters, codes, pins, tones, settle_min=100e-9, osdi=None):
    """Output phasors of one model instance per code, at the tones' own frequencies and every beat between them."""
    folder = Path(folder).resolve()
    offsets = [tone - chain.LO for tone in tones]
    beats = sorted({abs(a - b) for index, a in enumerate(offsets) for b in offsets[index + 1:]})
    window = coherent_window(offsets + beats)
    # The settling is a whole number of windows, so every tone has the phase at the window start
    # that its pin phasor gives at time zero.
    slowest = 1 / (2 * math.pi * min(parameters["f_m"], parameters["f_out"]))
    settle = window * math.ceil(max(settle_min, 12 * slowest) / window)
    step = 1 / (500 * max(offsets))
    lines, outputs = [], []
    for index, code in enumerate(codes):
        lines += [f"N{index} xi xq p{index} n{index} trim{index}", model.model_card(f"trim{index}", {**parameters, "code": code})]
        outputs.append(f"v(p{index})-v(n{index})")
    deck = "\n".join([
        f"* tidmix model, {name}",
        model.stimulus(pins, offsets),
        *lines,
        ".control",
        f"pre_osdi {osdi or model.osdi()}",
        f"tran {step:.6g} {settle + window:.9g} {settle - 2 * step:.9g} {step:.6g}",
        f"wrdata {name}.data {' '.join(outputs)}",
        ".endc",
        ".end",
        "",
    ])
    ngspice.run(deck, folder, name)
    time, columns = spectrum.read_wrdata(folder / f"{name}.data", len(codes))
    found = {}
    for code, output in zip(codes, columns):
        values = spectrum.phasors(time, output, settle, window, offsets + beats, max_step=step)
        found[code] = dict(zip(offsets + beats, (complex(value) for value in values)))
    return found


def model_iip2(tone_dbm, found, tones, beat):
    offsets = [tone - chain.LO for tone in tones]
    return spectrum.iip2_dbm(tone_dbm, [found[offset] for offset in offsets], found[beat])


# the code at the bench's beat

@dataclass
class Choice:
    seed: int
    untrimmed: chain.TwoTone
    record: Record
    weights: dict
    frame: Frame
    parameters: dict
    im2: dict
    code: int
    close: dict = field(default_factory=dict)
    floor: complex = 0j

    @property
    def predicted(self):
        """The chain's IM2 that the model predicts at the chosen code, the floor included."""
        return self.frame.transistor(self.im2[self.code]) + self.floor


def choose(header_text, cells, folder, seed, vdd, untrimmed=None, name="code0", floor=0j):
    """The code that the model chooses at the bench's 20 MHz beat, from the chain at code 0 and the array alone.

    floor is the phasor that the same bin carries without mismatch (the fifth-order product). It is
    taken off the code-0 phasor, so the code cancels b2 + b2_trim and leaves the floor alone.
    """
    folder = Path(folder)
    if untrimmed is None:
        untrimmed = chain.two_tone(header_text, cells, folder, seed, 0, name=name)
    record = read_run(folder / name)
    weights = corr.weights(header_text, cells, folder, untrimmed.gate, vdd, untrimmed.levels)
    f_out = model_blocks.load_pole(header_text, cells, folder / "load")
    frame = make_frame(record.pins, weights, f_out)
    # Compression moves only the wanted tones, so the trim runs leave it out with a_c far above them.
    parameters = {"gain": chain_gain(record, f_out), "a_c": 1e3, "f_out": f_out,
                  **trim_parameters(untrimmed.im2 - floor, weights, frame)}
    found = run_model(folder / "model", "codes", parameters, list(CODES), record.pins, chain.TONES)
    im2 = {code: values[BEAT] for code, values in found.items()}
    code = least_code(im2)
    choice = Choice(seed, untrimmed, record, weights, frame, parameters, im2, code, floor=complex(floor))
    sizes = [complex(abs(pin)) for pin in record.pins]
    for value in sorted({0, code}):
        choice.close[value] = model.two_tone({**parameters, "code": value}, folder / "model", sizes, TONE_DBM, tones=CLOSE_TONES,
                                             window=CLOSE_WINDOW, name=f"close_{value:+d}")
    return choice


def report_choice(choice, prefix="", weights=True):
    untrimmed = abs(choice.untrimmed.im2)
    print(f"{prefix}untrimmed_iip2_dbm = {choice.untrimmed.iip2_dbm:.3f}")
    print(f"{prefix}untrimmed_im2_uv = {untrimmed * 1e6:.4f}")
    for bit in corr.BITS if weights else []:
        for sign in (1, -1):
            value = choice.weights[sign * bit]
            print(f"weight {sign * bit:+3d}: {abs(value) * 1e6:.4f} uV at {math.degrees(cmath.phase(value)):+.2f} deg")
    plus, minus = corr.additivity_pct(choice.weights)
    print(f"{prefix}additivity_pct = {max(plus, minus):.3f}")
    for key in ("gain", "f_out", "b2_0", "b2_m", "f_m"):
        print(f"{prefix}model_{key} = {choice.parameters[key]:.6g}")
    print(f"{prefix}code = {choice.code}")
    print(f"{prefix}predicted_im2_uv = {abs(choice.predicted) * 1e6:.4f}")
    print(f"{prefix}predicted_residual_pct = {100 * abs(choice.predicted) / untrimmed:.3f}")
    before, after = choice.close[0], choice.close[choice.code]
    print(f"{prefix}close_residual_pct = {100 * abs(after.im2) / abs(before.im2):.3f}")
    print(f"{prefix}close_untrimmed_iip2_dbm = {before.iip2_dbm:.3f}")
    print(f"{prefix}close_iip2_dbm = {after.iip2_dbm:.3f}")


def report_trimmed(choice, trimmed, prefix=""):
    error = abs(trimmed.im2 - choice.predicted) / abs(choice.untrimmed.im2)
    print(f"{prefix}trimmed_im2_uv = {abs(trimmed.im2) * 1e6:.4f}")
    print(f"{prefix}model_error_pct = {100 * error:.3f}")


def no_mismatch(header_text, cells, folder, name="no_mismatch"):
    """The chain at code 0 without mismatch: its 20 MHz phasor is the fifth-order floor."""
    result = chain.two_tone(header_text, cells, folder, 0, 0, name=name)
    print(f"floor_uv = {abs(result.im2) * 1e6:.4f}")
    return result, read_run(Path(folder) / name)


def trimmed_run(header_text, cells, folder, seed, choice, name="trimmed"):
    """The chain at the chosen code. At code 0 that is the code-0 run itself, which is not repeated."""
    if choice.code == 0:
        print("trimmed run: code 0 is the code-0 run")
        return choice.untrimmed
    return chain.two_tone(header_text, cells, folder, seed, choice.code, name=name)
