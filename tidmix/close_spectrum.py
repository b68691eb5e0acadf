"""The model's close-spaced spectrum: two blockers 1 MHz apart and a wanted tone, at code 0 and at the chosen code.

    python3 -m tidmix.close_spectrum [--seed N] [--jobs N]
"""

import argparse
import cmath
import datetime
import math
import os
import subprocess

import numpy as np
from scipy.interpolate import CubicSpline

from . import chain, model, model_blocks, seeds, spectrum
from . import header as headers
from .beat_fit import FIT_BEATS, LOAD_REFERENCE, beat_fit, half_turn
from .trim import (BEAT, CLOSE_TONES, TONE_DBM, choose, coherent_window, model_iip2, pole, read_run, report_choice,
                   run_model)

WANTED = chain.LO + 1.5e6
WANTED_DBM = -60.0

UNITS = {"gain": "V/V", "a_c": "V", "f_out": "Hz", "f_m": "Hz"}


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
    core = model_blocks.core(headers.plain(header_text), cells, folder)
    parameters["gain"] = core.gain / abs(pole(model_blocks.GAIN_IF, parameters["f_out"]))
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


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m tidmix.close_spectrum")
    parser.add_argument("--seed", type=int, default=0, help="mismatch seed; 0 picks the IIP2 seed from the offsets")
    parser.add_argument("--jobs", type=int, default=1)
    options = parser.parse_args(argv)
    if os.environ.get("SIGNOFF_CORNER", "tt") != "tt" or os.environ.get("SIGNOFF_NETLIST"):
        raise ValueError("the close-spaced spectrum is written for the schematic at tt only")
    text, cells, folder, vdd = seeds.setting()
    folder = folder / "spectrum"
    seed = seeds.seed_for(text, cells, folder, vdd, options.seed)
    close_spectrum(text, cells, folder, seed, vdd, options.jobs)


if __name__ == "__main__":
    seeds.command(main, model.ModelError)
