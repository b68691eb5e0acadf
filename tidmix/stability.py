"""Loop gain of the threshold loop in tidmix_bias, and a step that confirms it.

    python3 -m tidmix.stability

The loop is opened for AC only at the gate of xvt_source, where the low-impedance PMOS diode node
pvt drives a gate: a 0 V source with 1 V of AC sits between pvt and that gate, so the DC loop stays
closed and every real load stays in place. A break at the Miller node (sense) would read a false
margin. The edit is made to this bench's own copy of the bias, inside the whole tidmix_top with the
LO static, and the transient step runs on an unbroken copy with a small current step into vt.
"""

import re
import sys

import numpy as np

from . import chain, ngspice
from . import header as headers

BREAK_LINE = re.compile(r"(?im)^(xvt_source\s+vt\s+)pvt(\s)")
LOOP_SWEEP = "ac dec 40 1k 10g"
STEP_A = 0.5e-6
STEP_AT = 200e-9
STEP_END = 1.5e-6


class LoopError(ValueError):
    """A loop-gain record that gives no margin."""


def bias_text(netlist_text):
    try:
        return chain.subcircuit(netlist_text, "tidmix_bias")
    except ValueError as error:
        raise LoopError(str(error)) from None


def renamed(body, old, new):
    return re.sub(rf"(?im)^(\.subckt\s+){old}\b", rf"\g<1>{new}", body, count=1)


def broken_bias(netlist_text):
    """The bias with its loop opened for AC at the gate of xvt_source."""
    body = renamed(bias_text(netlist_text), "tidmix_bias", "tidmix_bias_loop")
    body, count = BREAK_LINE.subn(r"\g<1>pvt_loop\g<2>", body)
    if count != 1:
        raise LoopError(f"found {count} xvt_source lines with gate pvt, expected exactly 1")
    return body.replace("\n.ends", "\nVloop pvt_loop pvt dc 0 ac 1\n.ends", 1)


def stepped_bias(netlist_text):
    """The bias closed, with a current step into vt."""
    body = renamed(bias_text(netlist_text), "tidmix_bias", "tidmix_bias_step")
    step = f"Istep vss vt dc 0 pwl(0 0 {STEP_AT:g} 0 {STEP_AT + 1e-9:g} {STEP_A:g})"
    return body.replace("\n.ends", f"\n{step}\n.ends", 1)


def top_with(bias_name):
    text = chain.TOP.read_text()
    text = renamed(text, "tidmix_top", f"tidmix_top_{bias_name}")
    text, count = re.subn(r"(?im)^(xbias\s+vdd\s+vss\s+vb_gm\s+vb_sq\s+vb_bleed\s+)tidmix_bias\b", rf"\g<1>{bias_name}", text)
    if count != 1:
        raise LoopError("tidmix_top has no single xbias instance of tidmix_bias")
    return text


def deck(header_text, cells, bias_body, bias_name, analysis, title):
    return "\n".join([
        f"* tidmix stability, {title}",
        header_text,
        f".include {cells}",
        bias_body,
        top_with(bias_name),
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        f"xtop vdd vss rf_in lo_p lo_n if_p if_n vss vss vss vss vss vss tidmix_top_{bias_name}",
        "Rrf rf_in 0 50",
        "Rlop lo_p vdd 50",
        "Rlon lo_n vss 50",
        "Rifp if_p vss 10k",
        "Cifp if_p vss 1p",
        "Rifn if_n vss 10k",
        "Cifn if_n vss 1p",
        analysis,
        ".end",
        "",
    ])


def margins(frequency, loop):
    """Phase margin, unity-gain frequency and gain margin of a loop gain T(f) of a negative loop.

    T is positive and above 1 at the lowest frequency for a working negative loop. The gain
    margin is None where the phase never reaches -180 degrees inside the sweep.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.size < 3 or frequency.shape != loop.shape or np.any(np.diff(frequency) <= 0):
        raise LoopError("loop-gain record is empty or garbled")
    if not np.all(np.isfinite(loop)):
        raise LoopError("loop-gain record holds a value that is not a finite number")
    if abs(loop[0]) <= 1:
        raise LoopError(f"loop gain is {abs(loop[0]):.3g} at {frequency[0]:.3g} Hz, so the loop never holds")
    if loop[0].real <= 0:
        raise LoopError("loop gain is negative at the lowest frequency: the loop is positive feedback")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    gain_db = 20 * np.log10(np.abs(loop))
    below = np.nonzero(gain_db < 0)[0]
    if below.size == 0:
        raise LoopError("loop gain never falls below 1 inside the sweep")
    k = below[0]
    share = gain_db[k - 1] / (gain_db[k - 1] - gain_db[k])
    log_f = np.log10(frequency)
    crossover = 10 ** (log_f[k - 1] + share * (log_f[k] - log_f[k - 1]))
    phase_at = phase[k - 1] + share * (phase[k] - phase[k - 1])
    gain_margin = None
    past = np.nonzero(phase <= -180)[0]
    if past.size and past[0] > 0:
        j = past[0]
        share = (phase[j - 1] + 180) / (phase[j - 1] - phase[j])
        gain_margin = -(gain_db[j - 1] + share * (gain_db[j] - gain_db[j - 1]))
    return 180 + phase_at, crossover, gain_margin


def overshoot_pct(time, value, start):
    """Peak excursion of a step response past its final change, in percent of that change."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 16 or time[0] > start or time[-1] <= start:
        raise LoopError("step record does not span the step")
    before = np.interp(start, time, value)
    final = np.mean(value[time >= time[-1] - 0.1 * (time[-1] - start)])
    change = final - before
    if abs(change) < 1e-6:
        raise LoopError(f"step moved the loop by only {change:.3g} V")
    after = (value[time > start] - before) / change
    return 100 * max(0.0, float(np.max(after)) - 1)


def main():
    header_text = headers.current()
    cells = chain.netlist()
    netlist_text = chain.expanded(cells)
    folder = chain.run_folder("stability")

    ac = "\n".join([
        ".control",
        LOOP_SWEEP,
        "let loop = -v(xtop.xbias.pvt)/v(xtop.xbias.pvt_loop)",
        "wrdata loop.data real(loop) imag(loop)",
        ".endc",
    ])
    ngspice.run(deck(header_text, cells, broken_bias(netlist_text), "tidmix_bias_loop", ac, "loop gain"), folder, "loop")
    data = np.loadtxt(folder / "loop.data", ndmin=2)
    phase_margin, crossover, gain_margin = margins(data[:, 0], data[:, 1] + 1j * data[:, 3])
    print(f"phase_margin_deg = {phase_margin:.2f}")
    print(f"crossover_mhz = {crossover / 1e6:.3f}")
    print(f"dc_loop_gain_db = {20 * np.log10(abs(data[0, 1] + 1j * data[0, 3])):.2f}")
    if gain_margin is None:
        print("gain margin: the phase stays above -180 degrees up to 10 GHz")
    else:
        print(f"gain_margin_db = {gain_margin:.2f}")

    tran = "\n".join([
        ".save v(xtop.xbias.pvt)",
        f".tran 0.5n {STEP_END:g} 0 0.5n",
        ".control",
        "run",
        "wrdata step.data v(xtop.xbias.pvt)",
        ".endc",
    ])
    ngspice.run(deck(header_text, cells, stepped_bias(netlist_text), "tidmix_bias_step", tran, "current step into vt"),
                folder, "step")
    data = np.loadtxt(folder / "step.data", ndmin=2)
    print(f"step_overshoot_pct = {overshoot_pct(data[:, 0], data[:, 1], STEP_AT):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, LoopError, headers.HeaderError, OSError, ValueError) as error:
        sys.exit(f"error: {type(error).__name__}: {error}")
