"""Baseband model of tidmix: decks of the compiled Verilog-A, its parameters from block runs, and its benches.

    python3 -m tidmix.model model | model_gain | summary FOLDER
"""

import cmath
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import chain, corr, ngspice, spectrum
from . import header as headers

SOURCE = chain.ROOT / "model" / "tidmix_model.va"
OSDI = chain.ROOT / "build" / "model" / "tidmix_model.osdi"

TRIM = [f"t_{side}{bit}" for side in "pn" for bit in corr.BITS]
NEEDED = ["gain", "a_c", "b2_0", "f_out"]
OPTIONAL = {"b2_m": 0.0, "f_m": 1e6, "code": 0, **dict.fromkeys(TRIM, 0.0)}

MODEL_STEP = 50e-12
BLOCK_STEP = 10e-12
BEAT = chain.TONES[1] - chain.TONES[0]

# chain run: a small tone for the gain, a tail current for the split, then a large tone for a_c
GAIN_IF = 40e6
SPLIT_IF = 120e6
SMALL_DBM, LARGE_DBM = -50.0, -15.0
INJECTED = 100e-6
CORE_SETTLE, CORE_WINDOW, LARGE_SETTLE = 5e-9, 25e-9, 3e-9
# The large tone starts a little after the first window, since a step that close would leak into its
# bins through the spline that resamples the record.
LARGE_START = CORE_SETTLE + CORE_WINDOW + 0.5e-9

NO_COMPRESSION = 1e3

# transconductor run
BLOCK_SETTLE = 20e-9
TOP_LINES = ("xbias", "xlg", "xgm", "xls", "xcorr")

# transistor gain for model_gain
GAIN_SETTLE = 20e-9
GAIN_IFS = [tone - chain.LO for tone in chain.TONES]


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


def two_tone(parameters, folder, pins, tone_dbm=-25.0, tones=chain.TONES, settle=chain.SETTLE, window=chain.WINDOW,
             step=MODEL_STEP, model=None, name="model_two_tone"):
    """The model's two-tone, read with the transistor benches' extractor.

    pins are the complex pin phasors of the two tones for tone_dbm available from 50 ohm.
    """
    offsets = [tone - chain.LO for tone in tones]
    time, output, _, _ = run(parameters, stimulus(pins, offsets), folder, settle + window, step, model, name,
                             f"two-tone at {tone_dbm:g} dBm")
    return two_tone_figures(time, output, offsets, tone_dbm, settle, window, step)


def two_tone_figures(time, output, offsets, tone_dbm=-25.0, settle=chain.SETTLE, window=chain.WINDOW, step=MODEL_STEP):
    first, second, im2 = spectrum.two_tone(time, output, settle, window, *offsets, max_step=step)
    return ModelTwoTone(spectrum.iip2_dbm(tone_dbm, (first, second), im2), (complex(first), complex(second)), complex(im2))


def iip2_from_model(parameters, folder, pins, tone_dbm=-25.0, **options):
    return two_tone(parameters, folder, pins, tone_dbm, **options).iip2_dbm


# headers

MISMATCH = re.compile(r"(?im)^\.param\s+mc_mm_switch\s*=\s*(\S+)\s*$")
SEED_LINE = re.compile(r"(?im)^\.option\s+seed\s*=\s*(\d+)")


def plain(text):
    """The header with the kit's mismatch switch off, for the runs that no seed bears on."""
    if len(MISMATCH.findall(text)) != 1:
        raise headers.HeaderError("header must set MC_MM_SWITCH exactly once")
    return MISMATCH.sub(".param MC_MM_SWITCH=0", text)


def sampled(text, seed, from_signoff):
    """The header of one mismatch sample.

    signoff's header for a sampled row must already have the switch on and the sample's seed, so a
    run that it did not seed fails here instead of printing a figure without mismatch. A header
    written by hand gets both.
    """
    if seed < 1:
        raise headers.HeaderError(f"seed {seed} is not a sample number")
    if from_signoff:
        switches, seeds = MISMATCH.findall(text), SEED_LINE.findall(text)
        if len(switches) != 1 or float(switches[0]) != 1:
            raise headers.HeaderError(f"signoff's header for sample {seed} does not turn mismatch on once: {switches}")
        if len(seeds) != 1 or int(seeds[0]) != seed:
            raise headers.HeaderError(f"signoff's header for sample {seed} sets seed {seeds}")
    return headers.seeded(text, seed)


# parameter runs

def load_pole(header_text, cells, folder, frequency=GAIN_IFS[1]):
    """The single real pole that gives the load's own droop from 1 MHz to frequency."""
    analysis = "\n".join([f"ac lin 80 1meg {frequency:g}", "let z = mag(v(if_p) - v(if_n))",
                          "let load_ratio = z[0] / z[79]", "print load_ratio"])
    deck_text = corr.LOAD_DECK.format(title="output pole", header=header_text, cells=cells, p=1, n=-1, analysis=analysis)
    return pole_from_log(ngspice.run(deck_text, Path(folder).resolve(), "load_pole"), frequency)


def pole_from_log(log_text, frequency):
    found = ngspice.values(log_text)
    if "load_ratio" not in found:
        raise ModelError("the load run printed no load_ratio")
    ratio = found["load_ratio"]
    if not (math.isfinite(ratio) and ratio > 1):
        raise ModelError(f"load_ratio = {ratio}: the load shows no roll-off to {frequency:g} Hz")
    return frequency / math.sqrt(ratio**2 - 1)


def pole(frequency, f_out):
    return 1 / complex(1, frequency / f_out)


@dataclass
class Core:
    gain: float
    gain_small: complex
    gain_large: complex | None
    pin_large: float | None
    a_c: float | None
    z_split: complex
    delta: complex
    levels: dict


def core_sources(large=True):
    # The split is read from a current driven into the tail, which stands for M_gm's own Norton current
    # with M_gm in place and so needs no gate path. A tone at the pin would reach the gate through C_B only
    # above about 10 MHz and would reach the correction array too, and a DC step of the tail misses a
    # settling of about 2 ns that the 20 MHz beat sees in part. At 120 MHz its products with the 40 MHz
    # tone miss every bin read here. With the output pole taken off, the split read at 120 MHz came within
    # 5 % of the one read at 20 MHz at seeds 1 and 2 (tt, extracted).
    small, large_tone = (2 * chain.available_amplitude(level) for level in (SMALL_DBM, LARGE_DBM))
    tone = chain.LO + GAIN_IF
    lo = [line for line in chain.two_tone_sources(SMALL_DBM, 0).splitlines() if not line.startswith("Vrf")]
    return "\n".join([
        f"Vrf1 rf_source rf_mid 0 sin(0 {small:.6e} {tone:.6e})",
        f"Vrf2 rf_mid 0 0 sin(0 {large_tone:.6e} {tone:.6e} {LARGE_START:g})" if large else "Vrf2 rf_mid 0 0",
        f"Iinj vss xtop.tail sin(0 {INJECTED:g} {SPLIT_IF:g})",
        *lo,
    ])


def core_analysis(large=True):
    stop = LARGE_START + LARGE_SETTLE + CORE_WINDOW if large else CORE_SETTLE + CORE_WINDOW
    return "\n".join([
        ".options klu",
        ".save v(if_p) v(if_n) v(rf_in) v(xtop.tail) v(xtop.out_p) v(xtop.out_n) v(xtop.gate)",
        f".tran 1p {stop:g} 0 {chain.STEP:g}",
        ".control",
        "run",
        "wrdata core.data v(if_p) v(if_n) v(rf_in) v(xtop.tail) v(xtop.out_p) v(xtop.out_n) v(xtop.gate)",
        ".endc",
    ])


def core(header_text, cells, folder, seed=None, large=True):
    """Gain, a_c and the tail's split from one run of the chain with the LO running.

    With a seed, header_text must be that sample's header; without one, the run has no mismatch.
    Without the large tone the run is half as long and gives no a_c.
    """
    folder = Path(folder).resolve() / "core"
    title = f"core for the model, seed {seed}" if seed else "core for the model, no mismatch"
    ngspice.run(chain.chain_deck(header_text, cells, core_sources(large), core_analysis(large), title), folder, "core")
    time, (out_p, out_n, pin, tail, drain_p, drain_n, gate) = spectrum.read_wrdata(folder / "core.data", 7)
    return core_figures(time, out_p, out_n, pin, {"tail": tail, "out_p": drain_p, "out_n": drain_n, "gate": gate}, large)


def core_figures(time, out_p, out_n, pin, nodes, large=True):
    first = CORE_SETTLE
    second = LARGE_START + LARGE_SETTLE
    step = chain.STEP

    small = gain_at(time, out_p - out_n, pin, first)
    gain_large = gain_at(time, out_p - out_n, pin, second) if large else None
    pin_large = abs(spectrum.phasors(time, pin, second, CORE_WINDOW, [chain.LO + GAIN_IF], step)[0]) if large else None

    p, n = (spectrum.phasors(time, side, first, CORE_WINDOW, [SPLIT_IF], step)[0] for side in (out_p, out_n))
    injected = INJECTED * cmath.exp(1j * (2 * math.pi * SPLIT_IF * first - math.pi / 2))

    inside = (time >= first) & (time <= first + CORE_WINDOW)
    levels = {name: float(np.mean(values[inside])) for name, values in nodes.items()}
    return Core(gain=abs(small), gain_small=small, gain_large=gain_large, pin_large=pin_large,
                a_c=compression_amplitude(abs(small), abs(gain_large), pin_large) if large else None,
                z_split=(p - n) / injected, delta=(p - n) / (p + n), levels=levels)


def gain_at(time, output, pin, start):
    out = spectrum.phasors(time, output, start, CORE_WINDOW, [GAIN_IF], chain.STEP)[0]
    rf = spectrum.phasors(time, pin, start, CORE_WINDOW, [chain.LO + GAIN_IF], chain.STEP)[0]
    return complex(out / rf)


def compression_amplitude(small_gain, large_gain, amplitude):
    """a_c from the gain at a small level and at a tone of peak amplitude, by 1 - A^2 / a_c^2."""
    ratio = large_gain / small_gain
    if not (math.isfinite(ratio) and 0 < ratio < 1):
        raise ModelError(f"gain ratio {ratio} at {amplitude * 1e3:.2f} mV is not a compression")
    return amplitude / math.sqrt(1 - ratio)


@dataclass
class Transconductor:
    g2: complex
    pins: tuple
    gates: tuple


def transconductor_deck(header_text, cells, levels, tone_dbm=-25.0, tones=chain.TONES):
    """M_gm with its coils, its bias and the correction array on its gate, drain held at the chain's tail level.

    The instance lines are taken from tidmix_top itself, so coil values and nodes stay the same.
    """
    lines = [line for line in chain.TOP.read_text().splitlines() if line.split()[:1] and line.split()[0].lower() in TOP_LINES]
    if len(lines) != len(TOP_LINES):
        raise ModelError(f"tidmix_top has {len(lines)} of the lines {', '.join(TOP_LINES)}")
    amplitude = 2 * chain.available_amplitude(tone_dbm)
    stop = BLOCK_SETTLE + chain.WINDOW
    return "\n".join([
        "* tidmix transconductor, drain held",
        header_text,
        f".include {cells}",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        *lines,
        f"Vtail tail 0 {levels['tail']:.6f}",
        f"Vholdp out_p 0 {levels['out_p']:.6f}",
        f"Vholdn out_n 0 {levels['out_n']:.6f}",
        chain.trim_sources(0),
        "Rrf rf_in rf_source 50",
        f"Vrf1 rf_source rf_mid 0 sin(0 {amplitude:.6e} {tones[0]:.6e})",
        f"Vrf2 rf_mid 0 0 sin(0 {amplitude:.6e} {tones[1]:.6e})",
        ".options klu",
        ".save i(vtail) v(rf_in) v(gate)",
        f".tran 1p {stop:g} 0 {BLOCK_STEP:g}",
        ".control",
        "run",
        "wrdata transconductor.data i(vtail) v(rf_in) v(gate)",
        ".endc",
        ".end",
        "",
    ])


def transconductor(header_text, cells, folder, levels, tone_dbm=-25.0, tones=chain.TONES):
    """Baseband IM2 of the drain current per |x|^2 at the beat, and the pin and gate phasors of the tones."""
    folder = Path(folder).resolve() / "transconductor"
    ngspice.run(transconductor_deck(header_text, cells, levels, tone_dbm, tones), folder, "transconductor")
    time, (held, pin, gate) = spectrum.read_wrdata(folder / "transconductor.data", 3)
    return transconductor_figures(time, held, pin, gate, tones)


def transconductor_figures(time, held, pin, gate, tones=chain.TONES):
    low, high = sorted(tones)
    pins = spectrum.phasors(time, pin, BLOCK_SETTLE, chain.WINDOW, tones, BLOCK_STEP)
    gates = spectrum.phasors(time, gate, BLOCK_SETTLE, chain.WINDOW, tones, BLOCK_STEP)
    by_tone = dict(zip(tones, pins))
    # The held source's current enters its positive terminal from the tail, so the drain draws its negative.
    drain = -spectrum.phasors(time, held, BLOCK_SETTLE, chain.WINDOW, [high - low], BLOCK_STEP)[0]
    return Transconductor(g2=complex(drain / envelope_beat(by_tone[low], by_tone[high])),
                          pins=tuple(complex(value) for value in pins), gates=tuple(complex(value) for value in gates))


def envelope_beat(lower, upper):
    """Phasor of |x|^2 at the beat for pin phasors of the lower and the upper tone."""
    return 2 * upper * np.conj(lower)


def real_axis(value):
    """A complex figure as a real one: its size, with the sign of its real part, and the angle dropped."""
    sign = 1.0 if value.real >= 0 else -1.0
    dropped = math.degrees(cmath.phase(value * sign))
    return sign * abs(value), dropped


def b2_from(g2, z_split):
    """IM2 per |x|^2 at the output: the drain's IM2 current leaves the tail, the split is per current into it."""
    return -g2 * z_split


def trim_weights(weights, pins, f_out, beat=BEAT):
    """The model's t from the output IM2 phasors that corr.weights gives per code, for tones at pins.

    Each weight is turned into IM2 per |x|^2 with the output pole taken off, and its real part is kept,
    the same axis as b2_0. Returns the parameters and the angle dropped from each.
    """
    lower, upper = pins
    parameters, dropped = {}, {}
    for side, sign in (("p", 1), ("n", -1)):
        for bit in corr.BITS:
            value = weights[sign * bit] / envelope_beat(lower, upper) / pole(beat, f_out)
            name = f"t_{side}{bit}"
            parameters[name] = value.real
            dropped[name] = math.degrees(cmath.phase(value))
    return parameters, dropped


# benches

def setting():
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    folder = Path(os.environ.get("SIGNOFF_DIR") or chain.ROOT / "build" / "model" / "runs" / corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return headers.current(), chain.netlist(), folder


def sample_seed():
    text = os.environ.get("SIGNOFF_SEED", "")
    if not text.strip().isdigit():
        raise headers.HeaderError(f"the model bench draws one mismatch sample and needs SIGNOFF_SEED, got {text!r}")
    return int(text)


def model():
    text, cells, folder = setting()
    seed = sample_seed()
    seeded = sampled(text, seed, from_signoff=bool(os.environ.get("SIGNOFF_HEADER")))
    base = plain(text)

    f_out = load_pole(base, cells, folder)
    # Compression moves the wanted tones by under 0.1 dB at -25 dBm, so the samples leave a_c out (the
    # model_gain bench measures it at each corner) and the core run is half as long.
    split = core(seeded, cells, folder, seed, large=False)
    block = transconductor(base, cells, folder, split.levels)
    b2, b2_dropped = real_axis(b2_from(block.g2, split.z_split / pole(SPLIT_IF, f_out)))
    parameters = {"gain": split.gain / abs(pole(GAIN_IF, f_out)), "a_c": NO_COMPRESSION, "b2_0": b2, "f_out": f_out}
    result = two_tone(parameters, folder, block.pins)

    print(f"seed = {seed}")
    print(f"gain_v_per_v = {parameters['gain']:.5f}")
    print(f"gain_40mhz_db = {spectrum.db(split.gain):.4f}")
    print(f"f_out_mhz = {f_out / 1e6:.2f}")
    print(f"g2_ma_per_v2 = {abs(block.g2) * 1e3:.4f}")
    print(f"g2_angle_deg = {math.degrees(cmath.phase(block.g2)):.2f}")
    print(f"z_split_mohm = {abs(split.z_split) * 1e3:.4f}")
    print(f"split_delta_pct = {abs(split.delta) * 100:.5f}")
    print(f"b2_0 = {b2:.6e}")
    print(f"b2_dropped_deg = {b2_dropped:.2f}")
    print(f"pin_lower_mv = {abs(block.pins[0]) * 1e3:.4f}")
    print(f"pin_upper_mv = {abs(block.pins[1]) * 1e3:.4f}")
    print(f"im2_uv = {abs(result.im2) * 1e6:.4f}")
    print(f"iip2_untrimmed_dbm = {result.iip2_dbm:.3f}")


def transistor_gain(header_text, cells, folder):
    """Pin-referred conversion gain of the chain at 60 and 80 MHz, -50 dBm per tone, no mismatch."""
    folder = Path(folder).resolve() / "transistor_gain"
    stop = GAIN_SETTLE + chain.WINDOW
    analysis = "\n".join([".options klu", ".save v(if_p) v(if_n) v(rf_in)", f".tran 1p {stop:g} 0 {chain.STEP:g}",
                          ".control", "run", "wrdata gain.data v(if_p)-v(if_n) v(rf_in)", ".endc"])
    ngspice.run(chain.chain_deck(header_text, cells, chain.two_tone_sources(SMALL_DBM, 0), analysis,
                                 "conversion gain at -50 dBm per tone, no mismatch"), folder, "gain")
    time, (output, pin) = spectrum.read_wrdata(folder / "gain.data", 2)
    outputs = spectrum.two_tone(time, output, GAIN_SETTLE, chain.WINDOW, *GAIN_IFS, max_step=chain.STEP)[:2]
    pins = spectrum.phasors(time, pin, GAIN_SETTLE, chain.WINDOW, chain.TONES, chain.STEP)
    return [spectrum.db(out / rf) for out, rf in zip(outputs, pins)], tuple(complex(value) for value in pins)


def gain_error(model_db, transistor_db):
    """The larger size of model less transistor over the IFs."""
    if len(model_db) != len(transistor_db) or not model_db:
        raise ModelError("model and transistor gains are not given at the same IFs")
    return max(abs(model - transistor) for model, transistor in zip(model_db, transistor_db))


def model_gain():
    text, cells, folder = setting()
    base = plain(text)

    f_out = load_pole(base, cells, folder)
    conversion = core(base, cells, folder)
    transistor_db, pins = transistor_gain(base, cells, folder)

    # b2 plays no part in the gain at -50 dBm per tone, and the no-mismatch core has no split to give it.
    parameters = {"gain": conversion.gain / abs(pole(GAIN_IF, f_out)), "a_c": conversion.a_c, "b2_0": 0.0, "f_out": f_out}
    result = two_tone(parameters, folder, pins, tone_dbm=SMALL_DBM, name="model_gain")
    model_db = [spectrum.db(out / rf) for out, rf in zip(result.fundamentals, pins)]

    print(f"gain_v_per_v = {parameters['gain']:.5f}")
    print(f"a_c_mv = {conversion.a_c * 1e3:.3f}")
    print(f"f_out_mhz = {f_out / 1e6:.2f}")
    for frequency, model_value, transistor_value in zip(GAIN_IFS, model_db, transistor_db):
        print(f"model_gain_{frequency / 1e6:.0f}mhz_db = {model_value:.4f}")
        print(f"transistor_gain_{frequency / 1e6:.0f}mhz_db = {transistor_value:.4f}")
    print(f"gain_error_db = {gain_error(model_db, transistor_db):.4f}")


# the 30 samples of a sign-off run

FIGURE = re.compile(r"^iip2_untrimmed_dbm\s*=\s*(\S+)\s*$", re.M)


def sample_figure(log_text):
    found = FIGURE.findall(log_text)
    if len(found) != 1:
        raise ModelError(f"log has {len(found)} iip2_untrimmed_dbm lines, expected 1")
    value = float(found[0])
    if not math.isfinite(value):
        raise ModelError(f"iip2_untrimmed_dbm = {found[0]}")
    return value


def worst_sample(figures):
    """The sample with the lowest IIP2, the lower seed on a tie."""
    if not figures:
        raise ModelError("no samples")
    return min(figures.items(), key=lambda item: (item[1], item[0]))


def summary(folder, samples=30):
    """Table of the model's IIP2 over the samples of one sign-off run of the bench model."""
    figures = {}
    for seed in range(1, samples + 1):
        path = Path(folder) / f"tt_sample_{seed}" / "command.log"
        if not path.is_file():
            raise ModelError(f"no log for sample {seed} at {path}")
        figures[seed] = sample_figure(path.read_text(errors="replace"))
        print(f"sample {seed:2d}: iip2_untrimmed_dbm {figures[seed]:8.3f}")
    seed, value = worst_sample(figures)
    print(f"worst_seed = {seed}")
    print(f"worst_iip2_untrimmed_dbm = {value:.3f}")


def main(argv):
    commands = {"model": model, "model_gain": model_gain}
    try:
        if len(argv) == 3 and argv[1] == "summary":
            summary(argv[2])
        elif len(argv) == 2 and argv[1] in commands:
            commands[argv[1]]()
        else:
            sys.exit("usage: python3 -m tidmix.model model | model_gain | summary FOLDER")
    except (ModelError, ngspice.SimulationError, spectrum.RecordError, headers.HeaderError, KeyError, ValueError,
            OSError) as error:
        sys.exit(f"error: {type(error).__name__}: {error}")


if __name__ == "__main__":
    main(sys.argv)
