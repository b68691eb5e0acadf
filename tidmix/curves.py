"""The datasheet's swept curves of the transistor chain, drawn into doc/plots.

    python3 -m tidmix.curves [--jobs N]
    python3 -m tidmix.curves offset        (the command bench behind the output offset)

S11 against frequency, conversion gain against IF and the differential output offset that the
correction's steered DC current gives, at the three sign-off corners with the drawn blocks
extracted, each from a fresh `signoff sim curves/tidmix_curves.toml` run.
"""

import argparse
import subprocess
import sys

import numpy as np

from . import chain, ngspice, post, seeds, spectrum
from .chain import ROOT

CONFIG = "curves/tidmix_curves.toml"
CORNERS = ["tt", "ss_cold", "ff_hot"]
PLOTS = ROOT / "doc" / "plots"
GAIN_IF = [1e6, 10e6, 20e6, 40e6, 60e6, 80e6, 100e6, 120e6, 150e6]
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}


def describe():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() or "unknown"


def simulate(bench, jobs):
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "-j", str(jobs)], cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        sys.exit(f"error: signoff sim {bench} exited with {done.returncode}\n{done.stdout}{done.stderr}")
    return ROOT / "build" / "signoff" / f"tidmix_curves.sim.{bench}" / "spec" / bench


def s11_curves(folder):
    """{corner: (frequency, S11 in dB)} from the AC sweeps."""
    curves = {}
    for corner in CORNERS:
        frequency, (real, imaginary) = spectrum.read_wrdata(folder / corner / "s11_sweep.data", 2)
        curves[corner] = (frequency, 20 * np.log10(np.hypot(real, imaginary)))
    return curves


def gain_curves(folder):
    """{corner: (IF, conversion gain in dB)} from the nine-tone transients."""
    curves = {}
    for corner in CORNERS:
        time, (output, pin) = spectrum.read_wrdata(folder / corner / "gain_if.data", 2)
        gains = post.pin_gain(time, output, pin, GAIN_IF, 1e-6, post.DROOP_STEP)
        curves[corner] = (np.array(GAIN_IF), np.array(gains))
    return curves


def offset():
    """Differential DC output at codes 0, +31 and -31, no mismatch, -50 dBm tones."""
    text, cells, folder, vdd = seeds.setting()
    levels = {}
    for code in (0, 31, -31):
        result = chain.two_tone(text, cells, folder, 0, code, tone_dbm=-50.0, name=f"code{code:+d}")
        levels[code] = result.levels["out_p"] - result.levels["out_n"]
    print(f"offset_code0_mv = {levels[0] * 1e3:.4f}")
    print(f"offset_plus31_mv = {(levels[31] - levels[0]) * 1e3:.4f}")
    print(f"offset_minus31_mv = {(levels[-31] - levels[0]) * 1e3:.4f}")


def offsets(jobs):
    """{corner: {figure: value}} from the offset bench's printed lines."""
    done = subprocess.run(["signoff", "sim", CONFIG, "offset", "-j", str(jobs)], cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        sys.exit(f"error: signoff sim offset exited with {done.returncode}\n{done.stdout}{done.stderr}")
    found = {}
    for line in done.stdout.splitlines():
        head, _, items = line.partition(": ")
        words = head.split()
        if len(words) == 2 and words[0] == "offset" and words[1] in CORNERS:
            found[words[1]] = {name: float(value) for name, value in (item.split("=") for item in items.split(", "))}
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        sys.exit(f"error: the offset bench printed no figures at {', '.join(missing)}")
    return found


def draw(path, lines, xlabel, ylabel, limit=None, logx=False):
    """A small PNG of lines given as (x, y, plot keywords), with the limit dashed."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=100)
    for x, y, style in lines:
        style = dict(style)
        axes.plot(x, y, style.pop("fmt", ""), **style)
    if limit is not None:
        axes.axhline(limit, color="grey", linestyle="--", linewidth=1, label="limit")
    if logx:
        axes.set_xscale("log")
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    pyplot.close(figure)


def plot(curves, path, xlabel, ylabel, scale, limit=None):
    lines = [(x / scale, y, {"marker": "o" if len(x) < 20 else None, "color": COLOURS[corner], "label": corner})
             for corner, (x, y) in curves.items()]
    draw(path, lines, xlabel, ylabel, limit)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tidmix.curves")
    parser.add_argument("command", nargs="?", choices=["all", "offset"], default="all")
    parser.add_argument("--jobs", type=int, default=3)
    options = parser.parse_args(argv)
    if options.command == "offset":
        try:
            offset()
        except (ngspice.SimulationError, spectrum.RecordError, ValueError, KeyError) as error:
            sys.exit(f"error: {type(error).__name__}: {error}")
        return

    s11 = s11_curves(simulate("s11_sweep", options.jobs))
    gain = gain_curves(simulate("gain_if", options.jobs))
    offset_mv = offsets(options.jobs)
    plot(s11, PLOTS / "s11.png", "frequency, GHz", "S11, dB", 1e9, limit=-8)
    plot(gain, PLOTS / "gain_if.png", "IF, MHz", "conversion gain, dB", 1e6)

    lines = [
        "# Swept curves",
        "",
        f"Generated by `make curves` (python3 -m tidmix.curves) at commit {describe()}, with the drawn blocks "
        "extracted and the bias and coils from their schematics. S11 is an AC sweep with the LO static. The gain "
        "comes from one transient of the whole chain with nine tones at -50 dBm each, read in a coherent 1 us "
        "window from the RF pin phasor to the differential output.",
        "",
        "| corner | S11 at 2.4 GHz, dB | worst S11 over 2.4 to 2.5 GHz, dB | " + " | ".join(f"gain at {f / 1e6:g} MHz, dB" for f in GAIN_IF) + " |",
        "|---|---|---|" + "---|" * len(GAIN_IF),
    ]
    for corner in CORNERS:
        frequency, s11_db = s11[corner]
        band = (frequency >= 2.4e9 - 1) & (frequency <= 2.5e9 + 1)
        at_2g4 = float(np.interp(2.4e9, frequency, s11_db))
        gains = " | ".join(f"{value:.2f}" for value in gain[corner][1])
        lines.append(f"| {corner} | {at_2g4:.2f} | {s11_db[band].max():.2f} | {gains} |")
    lines += [
        "",
        "The correction steers each segment's DC current to its output or to vdd, so a code shifts the "
        "differential DC output. The offset bench runs the chain with no mismatch at -50 dBm per tone.",
        "",
        "| corner | DC output at code 0, mV | shift at code +31, mV | shift at code -31, mV |",
        "|---|---|---|---|",
    ]
    for corner in CORNERS:
        values = offset_mv[corner]
        lines.append(f"| {corner} | {values['offset_code0_mv']:.3f} | {values['offset_plus31_mv']:.3f} | "
                     f"{values['offset_minus31_mv']:.3f} |")
    (PLOTS / "curves.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
