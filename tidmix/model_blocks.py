"""Parameters of the baseband model from runs of the transistor blocks."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import chain, corr, ngspice, onetone, spectrum
from .model import NO_COMPRESSION, ModelError, pole

# chain run: a small tone for the gain, then a large tone for a_c
GAIN_IF = 40e6
SMALL_DBM, LARGE_DBM = -50.0, -15.0
CORE_SETTLE, CORE_WINDOW, LARGE_SETTLE = 5e-9, 25e-9, 3e-9
# The large tone starts a little after the first window, since a step that close would leak into its
# bins through the spline that resamples the record.
LARGE_START = CORE_SETTLE + CORE_WINDOW + 0.5e-9

# transistor gain for model_gain
GAIN_SETTLE = 20e-9
GAIN_IFS = [tone - chain.LO for tone in chain.TONES]


def shift_parameters(shift, f_out, less=0.0, a5=0.0):
    """Parameters of one sample from its one-tone shift, b2 less that of the run without mismatch.

    Compression moves the wanted tones by under 0.1 dB at -25 dBm, so a_c is left far above them
    (the model_gain bench measures it at each corner).
    """
    return {"gain": shift.gain / abs(pole(onetone.IF, f_out)), "a_c": NO_COMPRESSION, "b2_0": shift.b2 - less,
            "f_out": f_out, "a5": a5}


def pair_pins(shift):
    """Pin phasors of the -25 dBm pair whose beat the one tone stands for."""
    size = abs(shift.pin) / math.sqrt(2)
    return (complex(size), complex(size))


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


@dataclass
class Core:
    gain: float
    gain_small: complex
    gain_large: complex | None
    pin_large: float | None
    a_c: float | None
    levels: dict


def core_sources(large=True):
    small, large_tone = (2 * chain.available_amplitude(level) for level in (SMALL_DBM, LARGE_DBM))
    tone = chain.LO + GAIN_IF
    lo = [line for line in chain.two_tone_sources(SMALL_DBM, 0).splitlines() if not line.startswith("Vrf")]
    return "\n".join([
        f"Vrf1 rf_source rf_mid 0 sin(0 {small:.6e} {tone:.6e})",
        f"Vrf2 rf_mid 0 0 sin(0 {large_tone:.6e} {tone:.6e} {LARGE_START:g})" if large else "Vrf2 rf_mid 0 0",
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
    """Gain and a_c from one run of the chain with the LO running.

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

    inside = (time >= first) & (time <= first + CORE_WINDOW)
    levels = {name: float(np.mean(values[inside])) for name, values in nodes.items()}
    return Core(gain=abs(small), gain_small=small, gain_large=gain_large, pin_large=pin_large,
                a_c=compression_amplitude(abs(small), abs(gain_large), pin_large) if large else None, levels=levels)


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
