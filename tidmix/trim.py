"""Trim code chosen by the model, its hold at the slow and fast corners, the IM2 memory and the close-spaced spectrum."""

import argparse
import cmath
import datetime
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import least_squares

from . import benches, chain, corr, memory, model, ngspice, spectrum
from . import header as headers

CODES = range(-31, 32)
BEAT = corr.BEAT
TONE_DBM = -25.0

FIT_BEATS = (5e6, 20e6, 40e6)
CHECK_BEAT = 10e6
LOAD_REFERENCE = 100e3

# A memory corner is fitted only where b2 moves by more than 3 degrees or 5 % in size across the
# fit beats: the subtraction of the products that need no mismatch leaves about that much scatter.
FLAT_DEGREES = 3.0
FLAT_SIZE = 0.05
FIT_TOLERANCE = 0.03

CLOSE_TONES = (chain.LO + 4e6, chain.LO + 5e6)
CLOSE_WINDOW = 1e-6
WANTED = chain.LO + 1.5e6
WANTED_DBM = -60.0

UNITS = {"gain": "V/V", "a_c": "V", "f_out": "Hz", "f_m": "Hz"}


class FitError(ValueError):
    """Beat phasors that cannot give b2_0, b2_m and f_m."""


# typical header

def typical_header(text):
    """A corner's header turned into the kit's tt corner, with its mismatch switch and seed kept.

    Each line that names the process, the passives, the temperature or the supply must be there
    exactly once, or the run would mix two corners.
    """
    process, vdd, temp, res, cap = headers.CORNERS["tt"]
    rescap = f"res_{'typical' if res == 'nom' else res}__cap_{'typical' if cap == 'nom' else cap}"
    swaps = [
        (r"^(\.include\s+\S*/continuous/parameters_fet_)[a-z]+(\.spice)[ \t]*$", rf"\g<1>{process}\g<2>"),
        (r"^(\.include\s+\S*/continuous/parameters_res_)[a-z]+(\.spice)[ \t]*$", rf"\g<1>{res}\g<2>"),
        (r"^(\.include\s+\S*/continuous/parameters_cap_)[a-z]+(\.spice)[ \t]*$", rf"\g<1>{cap}\g<2>"),
        (r"^(\.include\s+\S*/corners/)[a-z]+(\.spice)[ \t]*$", rf"\g<1>{process}\g<2>"),
        (r"^(\.include\s+\S*/corners/)[a-z]+(/specialized_cells\.spice)[ \t]*$", rf"\g<1>{process}\g<2>"),
        (r"^(\.include\s+\S*/rescap/)res_[a-z]+__cap_[a-z]+(\.spice)[ \t]*$", rf"\g<1>{rescap}\g<2>"),
        (r"^(\.include\s+\S*/rescap/)res_[a-z]+__cap_[a-z]+(__lin\.spice)[ \t]*$", rf"\g<1>{rescap}\g<2>"),
        (r"^\.temp\s+\S+[ \t]*$", f".temp {temp}"),
        (r"^\.param\s+vdd\s*=\s*\S+[ \t]*$", f".param vdd={vdd}"),
    ]
    for pattern, replacement in swaps:
        text, found = re.subn(pattern, replacement, text, flags=re.M | re.I)
        if found != 1:
            raise headers.HeaderError(f"header has {found} lines matching {pattern!r}, expected exactly 1")
    return text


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

    @property
    def predicted(self):
        """The model's IM2 at the chosen code, in the transistor chain's phase reference."""
        return self.frame.transistor(self.im2[self.code])


def choose(header_text, cells, folder, seed, vdd, untrimmed=None, name="code0"):
    """The code that the model chooses at the bench's 20 MHz beat, from the chain at code 0 and the array alone."""
    folder = Path(folder)
    if untrimmed is None:
        untrimmed = chain.two_tone(header_text, cells, folder, seed, 0, name=name)
    record = read_run(folder / name)
    weights = corr.weights(header_text, cells, folder, untrimmed.gate, vdd, untrimmed.levels)
    f_out = model.load_pole(header_text, cells, folder / "load")
    frame = make_frame(record.pins, weights, f_out)
    # Compression moves only the wanted tones, so the trim runs leave it out with a_c far above them.
    parameters = {"gain": chain_gain(record, f_out), "a_c": 1e3, "f_out": f_out,
                  **trim_parameters(untrimmed.im2, weights, frame)}
    found = run_model(folder / "model", "codes", parameters, list(CODES), record.pins, chain.TONES)
    im2 = {code: values[BEAT] for code, values in found.items()}
    code = least_code(im2)
    choice = Choice(seed, untrimmed, record, weights, frame, parameters, im2, code)
    sizes = [complex(abs(pin)) for pin in record.pins]
    for value in sorted({0, code}):
        choice.close[value] = model.two_tone({**parameters, "code": value}, folder / "model", sizes, TONE_DBM, tones=CLOSE_TONES,
                                             window=CLOSE_WINDOW, name=f"close_{value:+d}")
    return choice


def report_choice(choice, prefix=""):
    untrimmed = abs(choice.untrimmed.im2)
    print(f"{prefix}untrimmed_iip2_dbm = {choice.untrimmed.iip2_dbm:.3f}")
    print(f"{prefix}untrimmed_im2_uv = {untrimmed * 1e6:.4f}")
    for bit in corr.BITS:
        for sign in (1, -1):
            value = choice.weights[sign * bit]
            print(f"weight {sign * bit:+3d}: {abs(value) * 1e6:.4f} uV at {math.degrees(cmath.phase(value)):+.2f} deg")
    plus, minus = corr.additivity_pct(choice.weights)
    print(f"{prefix}additivity_pct = {max(plus, minus):.3f}")
    for key in ("gain", "f_out", "b2_0", "b2_m", "f_m"):
        print(f"{prefix}model_{key} = {choice.parameters[key]:.6g}")
    print(f"code = {choice.code}")
    print(f"{prefix}predicted_im2_uv = {abs(choice.predicted) * 1e6:.4f}")
    print(f"{prefix}predicted_residual_pct = {100 * abs(choice.predicted) / untrimmed:.3f}")
    before, after = choice.close[0], choice.close[choice.code]
    print(f"{prefix}close_residual_pct = {100 * abs(after.im2) / abs(before.im2):.3f}")
    print(f"{prefix}close_untrimmed_iip2_dbm = {before.iip2_dbm:.3f}")
    print(f"{prefix}close_iip2_dbm = {after.iip2_dbm:.3f}")


def report_trimmed(choice, trimmed):
    error = abs(trimmed.im2 - choice.predicted) / abs(choice.untrimmed.im2)
    print(f"trimmed_im2_uv = {abs(trimmed.im2) * 1e6:.4f}")
    print(f"model_error_pct = {100 * error:.3f}")


def trimmed_run(header_text, cells, folder, seed, choice, name="trimmed"):
    """The chain at the chosen code. At code 0 that is the code-0 run itself, which is not repeated."""
    if choice.code == 0:
        print("trimmed run: code 0 is the code-0 run")
        return choice.untrimmed
    return chain.two_tone(header_text, cells, folder, seed, choice.code, name=name)


# the typical code at the slow and fast corners

def hold():
    text, cells, folder, vdd = benches.setting()
    typical = typical_header(text)
    typical_vdd = headers.CORNERS["tt"][1]
    typical_folder = folder / "typical"
    seed = benches.pick_seed(typical, cells, typical_folder, typical_vdd)
    choice = choose(typical, cells, typical_folder, seed, typical_vdd)
    report_choice(choice, prefix="typical_")
    result = chain.two_tone(text, cells, folder, seed, choice.code, name="held")
    benches.report(result)


# IM2 against the beat

@dataclass
class BeatFit:
    b2_0: float
    b2_m: float
    f_m: float
    phase_deg: float
    memory: bool
    spread_deg: float
    size_spread: float
    residual: float = 0.0

    def at(self, beat):
        value = self.b2_0 + (self.b2_m * pole(beat, self.f_m) if self.memory else 0)
        return cmath.rect(1, math.radians(self.phase_deg)) * value


def half_turn(degrees):
    """An angle folded into -90 to +90 degrees, and the sign that the fold takes off."""
    folded = (degrees + 90) % 180 - 90
    return folded, 1 if math.cos(math.radians(degrees - folded)) > 0 else -1


def check_beats(beats, phasors):
    beats = [float(beat) for beat in beats]
    phasors = [complex(value) for value in phasors]
    if len(beats) != len(phasors):
        raise FitError(f"{len(beats)} beats but {len(phasors)} phasors")
    if len(beats) < 3:
        raise FitError(f"{len(beats)} beats; b2_0, b2_m and f_m need at least 3")
    if not all(math.isfinite(beat) and beat > 0 for beat in beats) or len(set(beats)) != len(beats):
        raise FitError(f"beats {beats} are not distinct positive frequencies")
    if not all(cmath.isfinite(value) and value != 0 for value in phasors):
        raise FitError("a beat phasor is zero or not a finite number")
    return np.array(beats), np.array(phasors)


def fit_memory(beats, phasors):
    """Real b2_0, b2_m and f_m, with a common phase, of b2(f) = b2_0 + b2_m / (1 + j f / f_m).

    Refuses beats that cannot place the corner: every beat above it, or every beat below it.
    """
    beats, phasors = check_beats(beats, phasors)
    sizes = np.abs(phasors)
    spread = memory.phase_spread(np.degrees(np.angle(phasors)))
    size_spread = float(sizes.max() / sizes.min() - 1)
    scale = float(np.mean(sizes))

    if spread <= FLAT_DEGREES and size_spread <= FLAT_SIZE:
        phase, _ = half_turn(math.degrees(cmath.phase(np.sum(phasors))))
        b2_0 = float(np.mean((phasors * cmath.rect(1, -math.radians(phase))).real))
        return BeatFit(b2_0, 0.0, math.nan, phase, False, spread, size_spread)

    def residuals(values):
        b2_0, b2_m, log_corner, phase = values
        model = cmath.rect(1, phase) * (b2_0 + b2_m / (1 + 1j * beats / math.exp(log_corner)))
        difference = (phasors - model) / scale
        return np.concatenate([difference.real, difference.imag])

    best = None
    phases = np.radians(np.arange(-90.0, 90.0, 0.5))
    turned = phasors[None, :] * np.exp(-1j * phases)[:, None] / scale
    targets = np.concatenate([turned.real, turned.imag], axis=1)
    for corner in np.geomspace(beats.min() / 20, beats.max() * 20, 241):
        shape = 1 / (1 + 1j * beats / corner)
        basis = np.column_stack([np.concatenate([np.ones_like(beats), np.zeros_like(beats)]),
                                 np.concatenate([shape.real, shape.imag])])
        solutions = np.linalg.lstsq(basis, targets.T, rcond=None)[0]
        costs = np.sum((basis @ solutions - targets.T) ** 2, axis=0)
        index = int(np.argmin(costs))
        if best is None or costs[index] < best[0]:
            best = (costs[index], [solutions[0, index] * scale, solutions[1, index] * scale, math.log(corner), phases[index]])
    result = least_squares(residuals, best[1], x_scale=[scale, scale, 1.0, 0.1], xtol=1e-12, ftol=1e-12, gtol=1e-12)
    b2_0, b2_m, log_corner, phase = result.x
    corner = math.exp(log_corner)
    residual = float(np.sqrt(np.mean(result.fun**2)))

    if corner <= beats.min():
        raise FitError(f"every beat lies above the fitted corner ({corner / 1e6:.3g} MHz), so b2_m and f_m "
                       "cannot be told apart; add a beat below the corner")
    if corner >= beats.max():
        raise FitError(f"every beat lies below the fitted corner ({corner / 1e6:.3g} MHz), so b2_m and f_m "
                       "cannot be told apart; add a beat above the corner")
    if residual > FIT_TOLERANCE:
        raise FitError(f"b2_0 + b2_m / (1 + j f / f_m) misses the beat phasors by {100 * residual:.1f} % rms")
    phase, sign = half_turn(math.degrees(phase))
    return BeatFit(sign * b2_0, sign * b2_m, corner, phase, True, spread, size_spread, residual)


def beat_b2(seeded, plain, load, reference):
    """b2 per gate |x|^2 that mismatch makes at one beat, with the load's response taken off.

    The run without mismatch is turned to the seed run's gate phases and taken off, as in
    python3 -m tidmix.memory, which removes the products that need no mismatch.
    """
    ratios = [result.im2 / (result.gate[1] * result.gate[0].conjugate()) for result in (seeded, plain)]
    return (ratios[0] - ratios[1]) / (2 * load / reference)


def beat_runs(header_text, cells, folder, seed, beats, jobs):
    """Two-tones at code 0 at each beat, at the seed and without mismatch, and the load at each beat."""
    def run(item):
        beat, sample = item
        tones = (chain.LO + memory.LOW_IF, chain.LO + memory.LOW_IF + beat)
        name = f"beat_{beat / 1e6:g}mhz_seed{sample}"
        return item, chain.two_tone(header_text, cells, folder, sample, 0, name=name, tones=tones,
                                    window=memory.window_for(beat))

    items = [(beat, sample) for beat in beats for sample in (seed, 0)]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        results = dict(pool.map(run, items))
    loads = {beat: memory.load_transimpedance(header_text, cells, Path(folder) / "load", beat)
             for beat in [LOAD_REFERENCE, *beats]}
    return results, loads


def beat_fit(header_text, cells, folder, seed, jobs):
    beats = sorted([*FIT_BEATS, CHECK_BEAT])
    results, loads = beat_runs(header_text, cells, folder, seed, beats, jobs)
    b2 = {beat: beat_b2(results[beat, seed], results[beat, 0], loads[beat], loads[LOAD_REFERENCE]) for beat in beats}
    for beat in beats:
        role = "check" if beat == CHECK_BEAT else "fit"
        print(f"beat {beat / 1e6:g} MHz ({role}): b2 {abs(b2[beat]):.6f} V/V^2 at {math.degrees(cmath.phase(b2[beat])):+.2f} deg, "
              f"untrimmed iip2 {results[beat, seed].iip2_dbm:.2f} dBm, without mismatch {results[beat, 0].iip2_dbm:.2f} dBm")
    fit = fit_memory(FIT_BEATS, [b2[beat] for beat in FIT_BEATS])
    print(f"phase_spread_deg = {fit.spread_deg:.2f}")
    print(f"size_spread_pct = {100 * fit.size_spread:.2f}")
    print(f"memory = {int(fit.memory)}")
    print(f"b2_0 = {fit.b2_0:.6g}")
    if fit.memory:
        print(f"b2_m = {fit.b2_m:.6g}")
        print(f"f_m_mhz = {fit.f_m / 1e6:.4g}")
        print(f"fit_residual_pct = {100 * fit.residual:.3f}")
    else:
        print(f"no memory: b2 stays within {FLAT_DEGREES:g} degrees and {100 * FLAT_SIZE:g} % from "
              f"{min(FIT_BEATS) / 1e6:g} to {max(FIT_BEATS) / 1e6:g} MHz, so b2_m is near 0 and f_m is undetermined")
    print(f"phase_deg = {fit.phase_deg:.3f}")
    predicted = fit.at(CHECK_BEAT)
    error = abs(b2[CHECK_BEAT] - predicted) / abs(b2[CHECK_BEAT])
    turn = math.degrees(cmath.phase(b2[CHECK_BEAT] / predicted))
    print(f"check_error_pct = {100 * error:.3f}")
    print(f"check_phase_error_deg = {turn:+.3f}")
    return fit, results, loads, 100 * error


# close-spaced spectrum

def spectrum_parameters(choice, fit, record, loads):
    """The model's b2 from the beat fit, on the array's axis, and the share at right angles that it leaves out."""
    gates = record.gates
    load = loads[BEAT] / loads[LOAD_REFERENCE]
    turn = 2 * load * gates[1] * gates[0].conjugate() / (choice.frame.scale * choice.frame.axis)
    turn *= cmath.rect(1, math.radians(fit.phase_deg))
    parameters = dict(choice.parameters)
    parameters["b2_0"] = turn.real * fit.b2_0
    parameters["b2_m"] = turn.real * fit.b2_m if fit.memory else 0.0
    parameters["f_m"] = fit.f_m if fit.memory else BEAT
    return parameters, math.degrees(cmath.phase(turn))


def window_spectrum(time, values, start, window, max_step):
    """Peak amplitude of every bin of a coherent window, as (frequencies, amplitudes)."""
    time, values = spectrum.check_record(time, values, start, window, max_step)
    points = int(round(window / (max_step / 4)))
    grid = start + window * np.arange(points) / points
    samples = CubicSpline(time, values)(grid)
    amplitudes = 2 * np.abs(np.fft.rfft(samples)) / points
    return np.arange(amplitudes.size) / window, amplitudes


def describe_run():
    try:
        done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=chain.ROOT, capture_output=True, text=True)
        commit = done.stdout.strip() if done.returncode == 0 else ""
    except FileNotFoundError:
        commit = ""
    if not commit:
        raise OSError("git describe found no commit to name the run by")
    return f"commit {commit}, {datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC"


def close_spectrum(header_text, cells, folder, seed, vdd, jobs, document=chain.ROOT / "doc"):
    fit, results, loads, check_error = beat_fit(header_text, cells, folder, seed, jobs)
    name = f"beat_{BEAT / 1e6:g}mhz_seed{seed}"
    choice = choose(header_text, cells, folder, seed, vdd, untrimmed=results[BEAT, seed], name=name)
    report_choice(choice)
    record = read_run(folder / name)
    parameters, angle = spectrum_parameters(choice, fit, record, loads)
    angle, _ = half_turn(angle)
    core = model.core(model.plain(header_text), cells, folder)
    parameters["gain"] = core.gain / abs(pole(model.GAIN_IF, parameters["f_out"]))
    parameters["a_c"] = core.a_c

    blocker = abs(record.pins[0])
    wanted = blocker * 10 ** ((WANTED_DBM - TONE_DBM) / 20)
    tones = [*CLOSE_TONES, WANTED]
    found = run_model(folder / "model", "spectrum", parameters, [0, choice.code], [blocker, blocker, wanted], tones)
    close_beat = CLOSE_TONES[1] - CLOSE_TONES[0]
    figures = {}
    for label, code in (("untrimmed", 0), ("trimmed", choice.code)):
        values = found[code]
        figures[label] = {
            "im2_uv": abs(values[close_beat]) * 1e6,
            "iip2_dbm": model_iip2(TONE_DBM, values, CLOSE_TONES, close_beat),
            "wanted_uv": abs(values[WANTED - chain.LO]) * 1e6,
        }
        for key, value in figures[label].items():
            print(f"spectrum_{label}_{key} = {value:.4f}")
    quadrature = abs(math.sin(math.radians(angle)))
    print(f"spectrum_angle_deg = {angle:+.3f}")
    print(f"spectrum_left_out_pct = {100 * quadrature:.3f}")
    plot(folder / "model" / "spectrum.data", found, parameters, tones, choice.code, document / "spectrum.png")
    write_summary(document / "spectrum.md", seed, choice, fit, parameters, figures, angle, blocker, wanted, check_error)


def plot(path, found, parameters, tones, code, target):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    offsets = [tone - chain.LO for tone in tones]
    window = coherent_window(offsets + [abs(a - b) for a in offsets for b in offsets if a != b])
    step = 1 / (500 * max(offsets))
    time, columns = spectrum.read_wrdata(path, 2)
    figure, axes = pyplot.subplots(figsize=(6.4, 3.2), dpi=100)
    for column, label, shift, colour in ((columns[0], "code 0", -0.03, "tab:gray"), (columns[1], f"code {code:+d}", 0.03, "tab:blue")):
        frequencies, amplitudes = window_spectrum(time, column, time[-1] - window, window, step)
        keep = (frequencies > 0) & (frequencies <= 8e6) & (amplitudes > 1e-9)
        axes.vlines(frequencies[keep] / 1e6 + shift, -200, 20 * np.log10(amplitudes[keep]), colors=colour, label=label, linewidth=1.2)
    levels = {frequency: 20 * math.log10(abs(value)) for frequency, value in found[0].items()}
    blockers = [tone - chain.LO for tone in CLOSE_TONES]
    labels = [(blockers[1] - blockers[0], blockers[1] - blockers[0], "IM2"), (WANTED - chain.LO, WANTED - chain.LO, "wanted"),
              (sum(blockers) / 2, blockers[0], "blockers")]
    for place, frequency, label in labels:
        axes.annotate(label, (place / 1e6, levels[frequency] + 4), ha="center", fontsize=8)
    axes.set_ylim(-160, 0)
    axes.set_xlim(0, 8)
    axes.set_xlabel("output frequency (MHz)")
    axes.set_ylabel("differential output (dBV peak)")
    axes.legend(loc="upper right", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)
    pyplot.close(figure)


def write_summary(target, seed, choice, fit, parameters, figures, angle, blocker, wanted, check_error):
    ci_residual = 100 * abs(choice.close[choice.code].im2) / abs(choice.close[0].im2)
    memory_line = (f"b2_m = {fit.b2_m:.4g} V/V^2 behind a corner at {fit.f_m / 1e6:.3g} MHz" if fit.memory else
                   f"no memory: b2 stayed within {fit.spread_deg:.1f} degrees and {100 * fit.size_spread:.1f} % from "
                   f"{min(FIT_BEATS) / 1e6:g} to {max(FIT_BEATS) / 1e6:g} MHz, so b2_m is taken as 0 and f_m is undetermined")
    rows = [
        ("IM2 at 1 MHz", f"{figures['untrimmed']['im2_uv']:.3f} uV", f"{figures['trimmed']['im2_uv']:.3f} uV"),
        ("IIP2 at 1 MHz", f"{figures['untrimmed']['iip2_dbm']:+.1f} dBm", f"{figures['trimmed']['iip2_dbm']:+.1f} dBm"),
        ("gain of the wanted tone", f"{spectrum.db(figures['untrimmed']['wanted_uv'] * 1e-6 / wanted):.2f} dB",
         f"{spectrum.db(figures['trimmed']['wanted_uv'] * 1e-6 / wanted):.2f} dB"),
    ]
    text = f"""# Close-spaced spectrum

This page and spectrum.png are written by `make spectrum` and are not edited by hand. The run that wrote them is {describe_run()}, on the schematic at tt.

The model carries two blockers at LO + 4 and LO + 5 MHz, {TONE_DBM:g} dBm each ({blocker * 1e3:.2f} mV peak at the RF pin), and a wanted tone at LO + 1.5 MHz, {WANTED_DBM:g} dBm ({wanted * 1e6:.1f} uV peak). The blockers' IM2 falls at 1 MHz. The sample is mismatch seed {seed}, the IIP2 seed of the schematic deck, at code 0 and at code {choice.code:+d}, the code that the model chooses at the bench's 20 MHz beat.

![Close-spaced spectrum at code 0 and at the typical code](spectrum.png)

| figure | code 0 | code {choice.code:+d} |
|---|---|---|
""" + "\n".join(f"| {name} | {before} | {after} |" for name, before, after in rows) + f"""

The model's b2 comes from transistor two-tones of the chain at code 0 at beats of {', '.join(f'{beat / 1e6:g}' for beat in FIT_BEATS)} MHz, each run at the seed and without mismatch and subtracted. Referred to the gate, the fit gives b2_0 = {fit.b2_0:.4g} V/V^2 at {fit.phase_deg:+.1f} degrees, and {memory_line}. The 10 MHz beat was kept out of the fit as its check, and the fit misses it by {check_error:.1f} %. The bit weights come from the correction array alone, the gain and a_c from a run of the chain with a small and a large tone, and the output pole from the load alone, all fresh in this run.

The model's b2 and trim weights are real, so both are placed on the array's axis. The IM2 that mismatch makes lies {angle:+.1f} degrees off that axis, and the part at right angles ({100 * abs(math.sin(math.radians(angle))):.1f} % of the untrimmed IM2) is left out of the model, so no code can cancel it and the trimmed IM2 at 1 MHz cannot fall below that share. The code itself is chosen with the 20 MHz phasor, which also holds the fifth-order product 3 f1 - 2 f2 that needs no mismatch. Mapped as in the trim bench (its quadrature held at the beat), the same code leaves {ci_residual:.1f} % of the untrimmed IM2 at 1 MHz.

| model parameter | value | unit |
|---|---|---|
""" + "\n".join(f"| {key} | {value:.6g} | {UNITS.get(key, 'V/V^2')} |" for key, value in parameters.items()
                if fit.memory or key != "f_m") + "\n"
    target.write_text(text)


def seed_for(header_text, cells, folder, vdd, given):
    return given or benches.pick_seed(header_text, cells, folder, vdd)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m tidmix.trim")
    parser.add_argument("command", choices=["hold", "beat-fit", "spectrum"])
    parser.add_argument("--seed", type=int, default=0, help="mismatch seed; 0 picks the IIP2 seed from the offsets")
    parser.add_argument("--jobs", type=int, default=1)
    options = parser.parse_args(argv)
    if options.command == "hold":
        hold()
        return
    if options.command == "spectrum" and (os.environ.get("SIGNOFF_CORNER", "tt") != "tt" or os.environ.get("SIGNOFF_NETLIST")):
        raise ValueError("the close-spaced spectrum is written for the schematic at tt only")
    text, cells, folder, vdd = benches.setting()
    folder = folder / options.command
    seed = seed_for(text, cells, folder, vdd, options.seed)
    if options.command == "beat-fit":
        beat_fit(text, cells, folder, seed, options.jobs)
    else:
        close_spectrum(text, cells, folder, seed, vdd, options.jobs)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (model.ModelError, ngspice.SimulationError, spectrum.RecordError, headers.HeaderError, KeyError, ValueError,
            OSError) as error:
        sys.exit(f"error: {type(error).__name__}: {error}")
