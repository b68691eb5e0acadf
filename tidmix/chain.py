"""Decks around tidmix_top for every seed-dependent run, and the IIP2 benches built on them.

The kit draws mismatch per device instance in netlist order, so a seed names the same sample only
in the same deck. Every deck here is written by chain_deck with the same header, includes and
instance line, and differs only in its sources and analysis.
"""

import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import header as headers
from . import ngspice, spectrum

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "circuits" / "tidmix_top.spice"
LEAVES = ["tidmix_coil", "tidmix_bias", "tidmix_gm", "tidmix_lobuf", "tidmix_switch", "tidmix_corr", "tidmix_load"]

LO = 2.40e9
TONES = (2.46e9, 2.48e9)
EDGE = 30e-12
# At seed 9 (tt and ss_cold, extracted core, code 0 and -11) one 150 ns run read the gain the same to
# 0.0001 dB in 50 ns windows starting anywhere from 20 to 100 ns, and the 20 MHz IM2 wandered by about
# 1 uV from window to window with no trend: the IIP2 at a 30 ns start was within 0.14 dB of the one
# at 100 ns at code 0, and within the same 1 dB scatter at code -11 (failure note "Shorter settling in the two-tone reads the IIP2 off").
SETTLE = 30e-9
WINDOW = 50e-9
STEP = 2e-12
SEEDS = range(1, 31)

# One finger of each switch and one of M_gm, found by their terminals, since extraction renumbers
# devices: (instance of the block in tidmix_top, block, drain, gate, source).
PROBED = {
    "switch_p": ("xsw", "tidmix_switch", "out_p", "gp", "tail"),
    "switch_n": ("xsw", "tidmix_switch", "out_n", "gn", "tail"),
    "gm": ("xgm", "tidmix_gm", "tail", "gate", "src"),
    "lobuf_p": ("xlobuf", "tidmix_lobuf", "p1", "lo_p", "vss"),
    "lobuf_n": ("xlobuf", "tidmix_lobuf", "n1", "lo_n", "vss"),
}
NFET = "sky130_fd_pr__nfet_01v8"


def netlist():
    """The leaf cells: signoff's netlist in a sign-off run, the circuits folder otherwise."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        return Path(given)
    build = ROOT / "build"
    build.mkdir(exist_ok=True)
    path = build / "cells.spice"
    path.write_text("".join(f".include {ROOT / 'circuits' / name}.spice\n" for name in LEAVES))
    return path


def expanded(path):
    """A netlist's text with its .include lines replaced by the files they name."""
    lines = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            lines.append(expanded(words[1].strip("\"'")))
        else:
            lines.append(line)
    return "\n".join(lines)


def subcircuit(text, name):
    """The text of one .subckt of a netlist, from its .subckt line to its .ends."""
    found = re.findall(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text)
    if len(found) != 1:
        raise ValueError(f"netlist has {len(found)} subcircuits named {name}, expected exactly 1")
    return found[0]


def find_device(text, block, drain, gate, source):
    """The first nfet_01v8 of a block with these terminals, drain and source in either order."""
    for line in subcircuit(text, block).splitlines():
        words = line.lower().split()
        if len(words) < 6 or not words[0].startswith("x") or words[5] != NFET:
            continue
        if words[2] == gate and {words[1], words[3]} == {drain, source}:
            return words[0]
    raise ValueError(f"{block} has no {NFET} from {drain} to {source} with gate {gate}")


def probes(cells):
    """ngspice names of the probed devices inside xtop, for the netlist that this run simulates."""
    text = expanded(cells)
    return {key: f"@m.xtop.{instance}.{find_device(text, block, *terminals)}.m{NFET}"
            for key, (instance, block, *terminals) in PROBED.items()}


def run_folder(name):
    """signoff's folder for this run, or build/runs/CORNER/NAME for a run by hand."""
    given = os.environ.get("SIGNOFF_DIR")
    folder = Path(given) if given else ROOT / "build" / "runs" / os.environ.get("SIGNOFF_CORNER", "tt") / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def available_amplitude(dbm):
    """Peak voltage across a matched 50 ohm load for an available power in dBm."""
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))


def trim_bits(code):
    """Pin levels of a signed trim code: trim5 is the sign, trim4..trim0 the size."""
    if not -31 <= code <= 31:
        raise ValueError(f"trim code {code} is outside -31..31")
    word = abs(code) | (32 if code < 0 else 0)
    return [(word >> bit) & 1 for bit in range(6)]


def chain_deck(header_text, cells, sources, analysis, title, top=TOP):
    """One deck around tidmix_top. Only sources and analysis differ between decks."""
    return "\n".join([
        f"* tidmix {title}",
        header_text,
        f".include {cells}",
        f".include {top}",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "xtop vdd vss rf_in lo_p lo_n if_p if_n trim0 trim1 trim2 trim3 trim4 trim5 tidmix_top",
        "Rifp if_p vss 10k",
        "Cifp if_p vss 1p",
        "Rifn if_n vss 10k",
        "Cifn if_n vss 1p",
        "Rrf rf_in rf_source 50",
        "Rlop lo_p lo_p_source 50",
        "Rlon lo_n lo_n_source 50",
        sources,
        analysis,
        ".end",
        "",
    ])


def trim_sources(code):
    return "\n".join(f"Vtrim{bit} trim{bit} 0 {{{level}*vdd}}" for bit, level in enumerate(trim_bits(code)))


def two_tone_sources(tone_dbm, code, tones=TONES):
    amplitude = 2 * available_amplitude(tone_dbm)
    period = 1 / LO
    width = period / 2 - EDGE
    return "\n".join([
        f"Vrf1 rf_source rf_mid 0 sin(0 {amplitude:.6e} {tones[0]:.6e})",
        f"Vrf2 rf_mid 0 0 sin(0 {amplitude:.6e} {tones[1]:.6e})",
        f"Vlop lo_p_source 0 pulse(0 {{vdd}} 0 {EDGE:g} {EDGE:g} {width:.6e} {period:.6e})",
        f"Vlon lo_n_source 0 pulse({{vdd}} 0 0 {EDGE:g} {EDGE:g} {width:.6e} {period:.6e})",
        trim_sources(code),
    ])


def lo_skew(trip_p, trip_n, vdd):
    """Gain in switch p's on-time per LO edge from the two buffer chains' input trip points.

    A chain whose trip point sits higher switches later on the rising edge of its input and
    earlier on the falling one, so its switch is on for less time.
    """
    return (trip_n - trip_p) / (vdd / EDGE)


def switch_skew(split, gm_over_id, vdd):
    """The same for the switch pair, from its current split with both gates high.

    The split s = (Ip - In) / (Ip + In) is a threshold offset of 2 s / (gm / Id) at the gates,
    and the gates move at the bench LO's edge rate.
    """
    return 2 * split / gm_over_id / (vdd / EDGE)


def worst_seed(table):
    """The seed whose switch-pair plus LO-buffer skew is largest in size."""
    if not table:
        raise ValueError("no offsets to choose from")
    return max(table, key=lambda row: (abs(row.total_ps), -row.seed))


def two_tone_analysis(device, window=WINDOW):
    switch_p, switch_n, gm = device["switch_p"], device["switch_n"], device["gm"]
    saved = " ".join(["v(if_p)", "v(if_n)", "v(rf_in)", "v(xtop.gate)", "v(xtop.out_p)", "v(xtop.out_n)", "v(xtop.tail)",
                      "v(xtop.src)", "v(xtop.gp)", "v(xtop.gn)", f"{switch_p}[vdsat]", f"{switch_n}[vdsat]", f"{gm}[vdsat]", "i(Vdd)"])
    stop = SETTLE + window
    return "\n".join([
        f".save {saved}",
        f".tran 1p {stop:g} {SETTLE - 2e-9:g} {STEP:g}",
        ".control",
        "run",
        "wrdata two_tone.data v(if_p)-v(if_n) v(rf_in) v(xtop.gate)"
        f" v(xtop.out_p)-v(xtop.tail)-{switch_p}[vdsat] v(xtop.out_n)-v(xtop.tail)-{switch_n}[vdsat]"
        f" v(xtop.tail)-v(xtop.src)-{gm}[vdsat] i(Vdd) v(xtop.out_p) v(xtop.out_n) v(xtop.gp) v(xtop.gn)",
        ".endc",
    ])


def lowest_crossing(first, second):
    """Lowest level at which two waveforms cross, interpolated between samples."""
    difference = np.asarray(first) - np.asarray(second)
    where = np.nonzero(np.signbit(difference[:-1]) != np.signbit(difference[1:]))[0]
    if where.size == 0:
        raise ValueError("the two waveforms never cross")
    share = difference[where] / (difference[where] - difference[where + 1])
    return float(np.min(first[where] + share * (first[where + 1] - first[where])))


@dataclass
class TwoTone:
    gain_db: float
    iip2_dbm: float
    im2: complex
    gate: tuple
    switch_margin_v: float
    gm_margin_v: float
    supply_ma: float
    lo_crossing_v: float = float("nan")
    levels: dict = field(default_factory=dict)


def two_tone(header_text, cells, folder, seed, code, tone_dbm=-25.0, name="two_tone", tones=TONES, window=WINDOW, top=TOP):
    """The -25 dBm two-tone of the whole chain at one seed and trim code."""
    text = headers.seeded(header_text, seed) if seed else header_text
    deck = chain_deck(text, cells, two_tone_sources(tone_dbm, code, tones), two_tone_analysis(probes(cells), window),
                      f"two-tone seed {seed} code {code}", top)
    run_folder = Path(folder) / name
    ngspice.run(deck, run_folder, name, minutes=60)
    time, (output, pin, gate, switch_p, switch_n, gm, supply, out_p, out_n, gp, gn) = spectrum.read_wrdata(
        run_folder / "two_tone.data", 11)
    intermediate = [tone - LO for tone in tones]
    first, second, im2 = spectrum.two_tone(time, output, SETTLE, window, *intermediate, max_step=STEP)
    pins = spectrum.phasors(time, pin, SETTLE, window, tones, max_step=STEP)
    gates = spectrum.phasors(time, gate, SETTLE, window, tones, max_step=STEP)
    gain = (spectrum.db(first / pins[0]) + spectrum.db(second / pins[1])) / 2
    inside = (time >= SETTLE) & (time <= SETTLE + window)
    levels = {name: float(np.mean(values[inside])) for name, values in (("gate", gate), ("out_p", out_p), ("out_n", out_n))}
    return TwoTone(
        gain_db=gain,
        iip2_dbm=spectrum.iip2_dbm(tone_dbm, (first, second), im2),
        im2=complex(im2),
        gate=tuple(complex(value) for value in gates),
        switch_margin_v=float(min(np.min(switch_p[inside]), np.min(switch_n[inside]))),
        gm_margin_v=float(np.min(gm[inside])),
        supply_ma=float(-np.mean(supply[inside]) * 1e3),
        lo_crossing_v=lowest_crossing(gp[inside], gn[inside]),
        levels=levels,
    )
