"""Decks around tidmix_top for every seed-dependent run, and the IIP2 benches built on them.

The kit draws mismatch per device instance in netlist order, so a seed names the same sample only
in the same deck. Every deck here is written by chain_deck with the same header, includes and
instance line, and differs only in its sources and analysis.
"""

import math
import os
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
SETTLE = 100e-9
WINDOW = 50e-9
STEP = 2e-12
SEEDS = range(1, 31)

# Probes for the headroom margins (vds - vdsat), one finger of each switch and one of M_gm.
SWITCH_P = "@m.xtop.xsw.xswp0.msky130_fd_pr__nfet_01v8"
SWITCH_N = "@m.xtop.xsw.xswn0.msky130_fd_pr__nfet_01v8"
GM = "@m.xtop.xgm.xm00.msky130_fd_pr__nfet_01v8"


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


def chain_deck(header_text, cells, sources, analysis, title):
    """One deck around tidmix_top. Only sources and analysis differ between decks."""
    return "\n".join([
        f"* tidmix {title}",
        header_text,
        f".include {cells}",
        f".include {TOP}",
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


def dc_sources():
    """LO inputs both follow one swept level, the RF pin rests at 0 V."""
    return "\n".join([
        "Vrf rf_source 0 0",
        "Vlop lo_p_source 0 0",
        "Elon lo_n_source 0 lo_p_source 0 1",
        trim_sources(0),
    ])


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


# Each DC point costs a full operating point here, because the kit's compatibility mode makes
# ngspice fall back to gmin stepping at every point of a sweep with the bias start-up in circuit.
# So a coarse sweep finds both trip points and two fine sweeps of 13 points resolve them. The trip
# is read at the second stage's output: the whole chain switches within one 2 mV step, while two
# stages leave a slope that interpolates well, and later stages' offsets divide by their gain.
# Control-block measures cannot see .param values, so the levels are typed in per corner.
OFFSET_ANALYSIS = """.control
dc Vlop 0.5 1.3 20m
meas dc coarse_p find v(lo_p_source) when v(xtop.xlobuf.p2)={half:.6f} cross=1
meas dc coarse_n find v(lo_p_source) when v(xtop.xlobuf.n2)={half:.6f} cross=1
let from_p = coarse_p - 12m
let to_p = coarse_p + 12m
let from_n = coarse_n - 12m
let to_n = coarse_n + 12m
set from_p = "$&from_p"
set to_p = "$&to_p"
set from_n = "$&from_n"
set to_n = "$&to_n"
dc Vlop $from_p $to_p 2m
meas dc trip_p find v(lo_p_source) when v(xtop.xlobuf.p2)={half:.6f} cross=1
dc Vlop $from_n $to_n 2m
meas dc trip_n find v(lo_p_source) when v(xtop.xlobuf.n2)={half:.6f} cross=1
alter Vlop dc = {vdd:.6f}
op
let out_p_high = v(xtop.out_p)
let out_n_high = v(xtop.out_n)
let switch_gm = {switch_p}[gm]
let switch_id = {switch_p}[id]
print out_p_high out_n_high switch_gm switch_id
.endc"""


@dataclass
class Offsets:
    seed: int
    lo_skew_ps: float
    switch_skew_ps: float

    @property
    def total_ps(self):
        return self.lo_skew_ps + self.switch_skew_ps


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


def offsets(header_text, cells, folder, seed, vdd):
    """Switch-pair and LO-buffer offsets at one seed, as equivalent skew of the LO crossing."""
    analysis = OFFSET_ANALYSIS.format(half=vdd / 2, vdd=vdd, switch_p=SWITCH_P)
    deck = chain_deck(headers.seeded(header_text, seed), cells, dc_sources(), analysis, f"offsets seed {seed}")
    found = ngspice.values(ngspice.run(deck, folder, f"offsets_{seed}"))
    drop_p, drop_n = vdd - found["out_p_high"], vdd - found["out_n_high"]
    split = (drop_p - drop_n) / (drop_p + drop_n)
    return Offsets(seed, lo_skew(found["trip_p"], found["trip_n"], vdd) * 1e12,
                   switch_skew(split, found["switch_gm"] / found["switch_id"], vdd) * 1e12)


def offset_table(header_text, cells, folder, vdd, seeds=SEEDS):
    return [offsets(header_text, cells, folder, seed, vdd) for seed in seeds]


def worst_seed(table):
    """The seed whose switch-pair plus LO-buffer skew is largest in size."""
    if not table:
        raise ValueError("no offsets to choose from")
    return max(table, key=lambda row: (abs(row.total_ps), -row.seed))


def two_tone_analysis(extra_probes=()):
    probes = " ".join(["v(if_p)", "v(if_n)", "v(rf_in)", "v(xtop.gate)", "v(xtop.out_p)", "v(xtop.out_n)", "v(xtop.tail)",
                       "v(xtop.src)", f"{SWITCH_P}[vdsat]", f"{SWITCH_N}[vdsat]", f"{GM}[vdsat]", "i(Vdd)", *extra_probes])
    stop = SETTLE + WINDOW
    return "\n".join([
        f".save {probes}",
        f".tran 1p {stop:g} {SETTLE - 2e-9:g} {STEP:g}",
        ".control",
        "run",
        "wrdata two_tone.data v(if_p)-v(if_n) v(rf_in) v(xtop.gate)"
        f" v(xtop.out_p)-v(xtop.tail)-{SWITCH_P}[vdsat] v(xtop.out_n)-v(xtop.tail)-{SWITCH_N}[vdsat]"
        f" v(xtop.tail)-v(xtop.src)-{GM}[vdsat] i(Vdd) v(xtop.out_p) v(xtop.out_n)",
        ".endc",
    ])


@dataclass
class TwoTone:
    gain_db: float
    iip2_dbm: float
    im2: complex
    gate: tuple
    switch_margin_v: float
    gm_margin_v: float
    supply_ma: float
    levels: dict = field(default_factory=dict)


def two_tone(header_text, cells, folder, seed, code, tone_dbm=-25.0, name="two_tone"):
    """The -25 dBm two-tone of the whole chain at one seed and trim code."""
    text = headers.seeded(header_text, seed) if seed else header_text
    deck = chain_deck(text, cells, two_tone_sources(tone_dbm, code), two_tone_analysis(), f"two-tone seed {seed} code {code}")
    run_folder = Path(folder) / name
    ngspice.run(deck, run_folder, name)
    time, (output, pin, gate, switch_p, switch_n, gm, supply, out_p, out_n) = spectrum.read_wrdata(run_folder / "two_tone.data", 9)
    intermediate = [tone - LO for tone in TONES]
    first, second, im2 = spectrum.two_tone(time, output, SETTLE, WINDOW, *intermediate, max_step=STEP)
    pins = spectrum.phasors(time, pin, SETTLE, WINDOW, TONES, max_step=STEP)
    gates = spectrum.phasors(time, gate, SETTLE, WINDOW, TONES, max_step=STEP)
    gain = (spectrum.db(first / pins[0]) + spectrum.db(second / pins[1])) / 2
    inside = (time >= SETTLE) & (time <= SETTLE + WINDOW)
    levels = {name: float(np.mean(values[inside])) for name, values in (("gate", gate), ("out_p", out_p), ("out_n", out_n))}
    return TwoTone(
        gain_db=gain,
        iip2_dbm=spectrum.iip2_dbm(tone_dbm, (first, second), im2),
        im2=complex(im2),
        gate=tuple(complex(value) for value in gates),
        switch_margin_v=float(min(np.min(switch_p[inside]), np.min(switch_n[inside]))),
        gm_margin_v=float(np.min(gm[inside])),
        supply_ma=float(-np.mean(supply[inside]) * 1e3),
        levels=levels,
    )
