"""The datasheet's results table and model curves, from the last `signoff run signoff/tidmix.toml`.

    python3 -m tidmix.datasheet [--run build/signoff/tidmix]

The table of rows goes between the markers in doc/datasheet.md. The model curves (IIP2 against
trim code at the IIP2 seed, the 30 samples untrimmed and trimmed, IIP2 against the beat) are fresh
runs of the compiled model with the parameters that the run's benches printed.
"""

import argparse
import csv
import json
import math
import re
import sys
from pathlib import Path

from . import chain, curves, model
from .chain import ROOT

DATASHEET = ROOT / "doc" / "datasheet.md"
PLOTS = ROOT / "doc" / "plots"
START = "<!-- results: written by make datasheet -->"
END = "<!-- end of results -->"
CORNERS = ["tt", "ss_cold", "ff_hot"]
FIGURE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)\s*$")
BEATS = [1e6, 2e6, 5e6, 10e6, 20e6, 40e6]
LOW_TONE = chain.TONES[0]


class RunError(ValueError):
    """The sign-off run lacks a file or a figure that the datasheet needs."""


def figures(path):
    """name = number lines of a log, as a dict; fails on a missing log."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"no log at {path}")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise RunError(f"{path}: unreadable value in {line.strip()!r}") from None
    return found


def need(found, names, where):
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"{where} has no {', '.join(missing)}")
    return [found[name] for name in names]


def rows(run):
    """The limits file's rows with the run's values at each corner."""
    limits = (ROOT / "signoff" / "tidmix.limits.toml").read_text()
    specs = []
    for block in limits.split("[[spec]]")[1:]:
        fields = dict(re.findall(r'(?m)^(\w+)\s*=\s*"?([^"\n]*)"?\s*$', block))
        specs.append(fields)
    values_path = Path(run) / "spec" / "values.csv"
    if not values_path.is_file():
        raise RunError(f"no {values_path}: run make check first")
    values = {}
    with values_path.open() as handle:
        for line in csv.DictReader(handle):
            values[(line["row"], line["where"])] = float(line["value"])
    return specs, values


def margin(spec, value):
    if "min" in spec:
        return value - float(spec["min"])
    return float(spec["max"]) - value


def table(run, commit):
    specs, values = rows(run)
    lines = [
        START,
        "",
        f"Every figure below is from one `signoff run signoff/tidmix.toml` at commit {commit}, the run that CI makes. "
        "Transistor figures come from the five core blocks extracted and the bias and coils from their schematics; "
        "model figures come from the Verilog-A model with its parameters from block runs in the same bench. "
        "The margin is the distance to the limit at the worst corner, positive where the row is met.",
        "",
        "| row | limit | unit | tt | ss_cold | ff_hot | margin | from |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for spec in specs:
        name = spec["name"]
        limit = f"at least {spec['min']}" if "min" in spec else f"at most {spec['max']}"
        found = {corner: values.get((name, corner)) for corner in CORNERS}
        drawn = [value for (row, where), value in values.items() if row == name and where.startswith("tt sample")]
        if drawn:
            # the worst of the mismatch samples stands at tt
            found["tt"] = min(drawn) if "min" in spec else max(drawn)
        measured = [value for value in found.values() if value is not None]
        cells = [f"{found[corner]:.4g}" if found[corner] is not None else "" for corner in CORNERS]
        worst = min(margin(spec, value) for value in measured) if measured else None
        source = "model" if spec["figure"].startswith("model") else "logic and flow" if spec["figure"].split(".")[0] in ("logic", "flow") else "extracted core"
        stretch = " (stretch)" if spec.get("stretch") == "true" else ""
        lines.append(f"| {spec['about']}{stretch} | {limit} | {spec.get('unit', '')} | {' | '.join(cells)} | "
                     f"{'' if worst is None else f'{worst:+.3g}'} | {source if measured else 'not in this run'} |")
    lines += ["", END]
    return "\n".join(lines)


def samples(run):
    """Per seed: the model's untrimmed IIP2, b2_0, gain, output pole and pin amplitudes."""
    folder = Path(run) / "spec" / "model"
    found = {}
    for path in sorted(folder.glob("tt_sample_*/command.log")):
        values = figures(path)
        seed, iip2, b2, gain, f_out, lower, upper = need(
            values, ["seed", "iip2_untrimmed_dbm", "b2_0", "gain_v_per_v", "f_out_mhz", "pin_lower_mv", "pin_upper_mv"], path)
        found[int(seed)] = {"iip2": iip2, "parameters": {"gain": gain, "a_c": model.NO_COMPRESSION, "f_out": f_out * 1e6, "b2_0": b2},
                            "pins": [complex(lower * 1e-3), complex(upper * 1e-3)]}
    if len(found) != 30:
        raise RunError(f"{folder} holds {len(found)} model samples, expected 30")
    return found


WEIGHT = re.compile(r"^weight\s+([-+]\d+):\s+([0-9.eE+-]+) uV at ([-+0-9.]+) deg\s*$")


def trim_weights(run, pins):
    """The model's bit weights, from the sizes of the array's IM2 at the output that the trim bench printed.

    A weight w at the output is w / (2 |A1 A2| |pole|) per |x|^2. A positive code draws its IM2
    current from the output that lowers the differential mean, so it adds negative b2 and a negative
    code positive b2: at the IIP2 seed of the CI run of 843fe54 the one-tone shift was -39.6 uV and the
    trim bench's code on the chain -11. main() refuses a run in which the two disagree.
    """
    path = Path(run) / "spec" / "iip2_trim" / "tt" / "command.log"
    values = figures(path)
    trim = dict(zip(["seed", "code", "untrimmed", "trimmed", "f_out"],
                    need(values, ["seed", "code", "untrimmed_iip2_dbm", "iip2_dbm", "model_f_out"], path)))
    sizes = {}
    for line in path.read_text().splitlines():
        match = WEIGHT.match(line.strip())
        if match:
            sizes[int(match[1])] = float(match[2]) * 1e-6
    missing = [code for code in (1, 2, 4, 8, 16, -1, -2, -4, -8, -16) if code not in sizes]
    if missing:
        raise RunError(f"{path} has no weight for bits {missing}")
    pole = abs(1 / (1 + 1j * model.BEAT / trim["f_out"]))
    scale = 2 * abs(pins[0]) * abs(pins[1]) * pole
    weights = {}
    for bit in (1, 2, 4, 8, 16):
        weights[f"t_p{bit}"] = -sizes[bit] / scale
        weights[f"t_n{bit}"] = sizes[-bit] / scale
    return weights, trim


def added(weights, code):
    side = "p" if code > 0 else "n"
    return sum(weights[f"t_{side}{bit}"] for bit in (1, 2, 4, 8, 16) if abs(code) & bit)


def best(b2, weights):
    """The code whose bits cancel b2 best, by the model's own sum; the smaller code wins a tie."""
    return min(range(-31, 32), key=lambda code: (abs(b2 + (added(weights, code) if code else 0)), abs(code)))


def plot_points(path, series, xlabel, ylabel, limit=None, logx=False):
    lines = [(x, y, {"fmt": style, "label": label, "markersize": 4}) for label, (x, y, style) in series.items()]
    curves.draw(path, lines, xlabel, ylabel, limit, logx)


def describe(where=ROOT):
    """The commit of the checkout that made a run, by default this one."""
    import subprocess
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=where, capture_output=True, text=True)
    return done.stdout.strip() or "unknown"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tidmix.datasheet")
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "tidmix"))
    options = parser.parse_args(argv)
    run = Path(options.run)
    folder = ROOT / "build" / "datasheet"

    try:
        report = json.loads((run / "report.json").read_text())
        commit = report.get("commit") or describe(run.resolve().parents[2])
        text = DATASHEET.read_text()
        if text.count(START) != 1 or text.count(END) != 1:
            raise RunError(f"{DATASHEET} needs exactly one pair of result markers")
        text = text[:text.index(START)] + table(run, commit) + text[text.index(END) + len(END):]

        seeds = samples(run)
        iip2_seed = int(figures(Path(run) / "spec" / "iip2_trim" / "tt" / "command.log").get("seed", 0))
        if iip2_seed not in seeds:
            raise RunError(f"the trim bench's seed {iip2_seed} is not among the model samples")
        weights, trim = trim_weights(run, seeds[iip2_seed]["pins"])
        own = best(seeds[iip2_seed]["parameters"]["b2_0"], weights)
        if own and trim["code"] and (own > 0) != (trim["code"] > 0):
            raise RunError(f"at seed {iip2_seed} the model's weights choose code {own:+d} and the trim bench's chain "
                           f"code {int(trim['code']):+d}: the weights' sign is wrong")

        # 30 samples, untrimmed and with each sample's own best code
        trimmed = {}
        for seed, sample in seeds.items():
            parameters = {**sample["parameters"], **weights}
            code = best(parameters["b2_0"], weights)
            trimmed[seed] = model.iip2_from_model({**parameters, "code": code}, folder / "samples", sample["pins"],
                                                  name=f"seed{seed}_code{code:+d}")
        order = sorted(seeds)
        plot_points(PLOTS / "model_samples.png", {
            "untrimmed": (order, [seeds[seed]["iip2"] for seed in order], "o"),
            "trimmed, own code": (order, [trimmed[seed] for seed in order], "s"),
        }, "mismatch seed", "model IIP2 at tt, dBm", limit=28)

        # IIP2 against code, and against the beat, at the IIP2 seed
        pins = seeds[iip2_seed]["pins"]
        parameters = {**seeds[iip2_seed]["parameters"], **weights}
        codes = list(range(-31, 32))
        by_code = [model.iip2_from_model({**parameters, "code": code}, folder / "codes", pins, name=f"code{code:+d}")
                   for code in codes]
        plot_points(PLOTS / "iip2_code.png", {
            "model": (codes, by_code, "-"),
            "transistors": ([0, int(trim["code"])], [trim["untrimmed"], trim["trimmed"]], "o"),
        }, "trim code", "IIP2 at the IIP2 seed, tt, dBm", limit=50)

        code = best(parameters["b2_0"], weights)
        by_beat = {}
        for value in (0, code):
            by_beat[value] = [model.iip2_from_model({**parameters, "code": value}, folder / "beats", pins,
                                                    tones=(LOW_TONE, LOW_TONE + beat), window=1 / math.gcd(int(60e6), int(beat)),
                                                    name=f"beat{beat / 1e6:g}_code{value:+d}")
                              for beat in BEATS]
        plot_points(PLOTS / "iip2_beat.png", {
            "code 0": ([beat / 1e6 for beat in BEATS], by_beat[0], "o-"),
            f"code {code:+d}": ([beat / 1e6 for beat in BEATS], by_beat[code], "s-"),
        }, "beat, MHz", "model IIP2 at the IIP2 seed, dBm", limit=50, logx=True)
    except (RunError, model.ModelError, OSError, ValueError, KeyError) as error:
        sys.exit(f"error: {type(error).__name__}: {error}")

    worst = min(seeds, key=lambda seed: seeds[seed]["iip2"])
    summary = [
        "",
        "| model figure, tt | value |",
        "|---|---|",
        f"| worst untrimmed IIP2 of 30 samples | {seeds[worst]['iip2']:+.1f} dBm (seed {worst}) |",
        f"| worst trimmed IIP2 of 30 samples, each with its own code | {min(trimmed.values()):+.1f} dBm |",
        f"| IIP2 seed | {iip2_seed}, code {code:+d} by the sample's b2 (the trim bench chose {int(trim['code']):+d}) |",
        f"| IIP2 at the IIP2 seed from 1 to 40 MHz of beat, code 0 | {min(by_beat[0]):+.1f} to {max(by_beat[0]):+.1f} dBm |",
        f"| IIP2 at the IIP2 seed from 1 to 40 MHz of beat, code {code:+d} | {min(by_beat[code]):+.1f} to {max(by_beat[code]):+.1f} dBm |",
    ]
    marker = "<!-- model curves: written by make datasheet -->"
    end = "<!-- end of model curves -->"
    if text.count(marker) == 1 and text.count(end) == 1:
        block = "\n".join([marker, "", f"Model runs of `make datasheet` on the parameters of the same run ({commit}).", *summary, "", end])
        text = text[:text.index(marker)] + block + text[text.index(end) + len(end):]
    DATASHEET.write_text(text)
    print("\n".join(summary))


if __name__ == "__main__":
    main()
