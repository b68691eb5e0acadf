"""Where each sample's IM2 comes from: the chain at code 0 with each block's mismatch turned off in turn.

    python3 -m tidmix.decompose run [--seeds 1-8] [--blocks tidmix_lobuf,...] [--jobs N]
    python3 -m tidmix.decompose table

Runs inside `signoff sim` take the corner's header and netlist from signoff's environment; the raw
figures go to build/decomposition/CORNER/results.json, and the table to doc/decomposition_CORNER.md.
"""

import argparse
import cmath
import json
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import chain, close_spectrum, fifth, model, model_blocks, ngspice, onetone, spectrum
from . import header as headers

BLOCKS = ["tidmix_lobuf", "tidmix_switch", "tidmix_load"]
LOBUF = chain.ROOT / "circuits" / "tidmix_lobuf.spice"
DEVICE = re.compile(r"(?i)^(x[pn](\d)[np]\s.*?)\bw=(\S+)\s.*?\bad=\S+\s+as=\S+\s+pd=\S+\s+ps=\S+(.*)$")


def results_folder(corner, blocks=True):
    """Runs with each block's mismatch off in turn go under CORNER, the samples alone under CORNER_seeds."""
    return chain.ROOT / "build" / "decomposition" / (corner if blocks else f"{corner}_seeds")


def document(corner, blocks=True):
    return chain.ROOT / "doc" / (f"decomposition_{corner}.md" if blocks else f"decomposition_seeds_{corner}.md")


def block_off(text, block):
    """Netlist text with the kit's mismatch switch turned off inside one block.

    The line goes right after the block's .subckt line. Every device still draws its numbers, so the
    other blocks keep the draws of the same seed.
    """
    pattern = rf"(?im)^(\.subckt\s+{block}\s[^\n]*)$"
    text, found = re.subn(pattern, r"\1\n.param MC_MM_SWITCH=0", text)
    if found != 1:
        raise ValueError(f"netlist has {found} subcircuits named {block}, expected exactly 1")
    return text


def cells_without(cells, block, folder):
    path = Path(folder) / f"cells_{block}_off.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(block_off(chain.expanded(cells), block) + "\n")
    return path


def scaled_lobuf(scale, stages):
    """The schematic LO buffer with the widths of some stages scaled, junctions to match."""
    lines = []
    for line in LOBUF.read_text().splitlines():
        found = DEVICE.match(line)
        if found and int(found[2]) in stages:
            width = float(found[3]) * scale
            line = f"{found[1]}w={width:g} l=0.15 ad={0.29 * width:.4g} as={0.29 * width:.4g} pd={2 * width + 0.58:.4g} ps={2 * width + 0.58:.4g}{found[4]}"
        lines.append(line)
    return "\n".join(lines)


def cells_with_lobuf(cells, scale, stages, folder):
    """The netlist with its LO buffer replaced by the schematic one, scaled; instance order is kept."""
    text = chain.expanded(cells)
    old = chain.subcircuit(text, "tidmix_lobuf")
    new = chain.subcircuit(scaled_lobuf(scale, stages), "tidmix_lobuf")
    name = "x".join(str(stage) for stage in sorted(stages)) or "none"
    path = Path(folder) / f"cells_lobuf_{scale:g}_{name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text.replace(old, new) + "\n")
    return path


def complex_pair(value):
    return [value.real, value.imag]


def two_tone_job(header_text, cells, folder, seed, variant):
    name = f"two_tone_{variant}_seed{seed}"
    result = chain.two_tone(header_text, cells, folder, seed, 0, name=name)
    time_axis, (output, pin, *_) = spectrum.read_wrdata(Path(folder) / name / "two_tone.data", 11)
    offsets = [tone - chain.LO for tone in chain.TONES]
    first, second, _ = spectrum.two_tone(time_axis, output, chain.SETTLE, chain.WINDOW, *offsets, max_step=chain.STEP)
    pins = spectrum.phasors(time_axis, pin, chain.SETTLE, chain.WINDOW, chain.TONES, max_step=chain.STEP)
    return {"iip2_dbm": result.iip2_dbm, "gain_db": result.gain_db, "im2": complex_pair(result.im2),
            "fundamentals": [complex_pair(complex(first)), complex_pair(complex(second))],
            "pins": [complex_pair(complex(value)) for value in pins]}


def shift_job(header_text, cells, folder, seed, variant="all"):
    text = headers.seeded(header_text, seed) if seed else header_text
    found = onetone.run(text, cells, Path(folder) / f"one_tone_{variant}_seed{seed}", f"seed {seed}" if seed else "no mismatch")
    return {"shift_v": found.shift, "lo_mean_v": found.lo_mean, "pin": complex_pair(found.pin),
            "output": complex_pair(found.output), "b2": found.b2, "gain": found.gain, "supply_ma": found.supply_ma}


def area(seeds, scales, jobs_at_once):
    """One-tone shifts at each seed with the LO buffer's widths scaled, against the same buffer unscaled."""
    header_text, cells = headers.current(), chain.netlist()
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    folder = results_folder(corner) / "area"
    variants = {"lobuf_1": cells_with_lobuf(cells, 1, (), folder)}
    started = close_spectrum.describe_run()
    for scale, stages in scales:
        variants[f"lobuf_{scale:g}_{''.join(map(str, stages))}"] = cells_with_lobuf(cells, scale, stages, folder)

    def one(item):
        variant, seed = item
        started = time.monotonic()
        found = shift_job(header_text, variants[variant], folder, seed, variant)
        found["minutes"] = (time.monotonic() - started) / 60
        print(f"shift:{variant}:{seed} done in {found['minutes']:.1f} min", flush=True)
        return f"shift:{variant}:{seed}", found

    work = [(variant, seed) for variant in variants for seed in seeds]
    with ThreadPoolExecutor(max_workers=max(1, jobs_at_once)) as pool:
        results = dict(pool.map(one, work))
    saved = {"corner": corner, "seeds": list(seeds), "variants": list(variants), "run": started, "results": results}
    (folder / "results.json").write_text(json.dumps(saved, indent=1))
    print(f"results = {folder / 'results.json'}")
    area_table()


def area_table():
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    saved = json.loads((results_folder(corner) / "area" / "results.json").read_text())
    rows = []
    for variant in saved["variants"]:
        shifts = [saved["results"][f"shift:{variant}:{seed}"]["shift_v"] * 1e6 for seed in saved["seeds"]]
        supply = [saved["results"][f"shift:{variant}:{seed}"]["supply_ma"] for seed in saved["seeds"]]
        rows.append((variant, math.sqrt(sum(value**2 for value in shifts) / len(shifts)), max(map(abs, shifts)),
                     sum(supply) / len(supply), shifts))
    base = rows[0]
    lines = ["| LO buffer | rms shift (uV) | largest (uV) | against unscaled (dB) | supply, LO only (mA) |", "|---|---|---|---|---|"]
    for variant, rms, largest, supply, _ in rows:
        lines.append(f"| {variant} | {rms:.2f} | {largest:.2f} | {20 * math.log10(rms / base[1]):+.2f} | {supply:.3f} |")
    seeds = saved["seeds"]
    text = f"""# LO buffer area against the one-tone shift at {corner}

This page is written by `make lobuf-area CORNER={corner}` and is not edited by hand. Run: {saved.get('run') or close_spectrum.describe_run()}, on the extracted core with the schematic LO buffer in place of the drawn one, seeds {seeds[0]} to {seeds[-1]}.

Each variant scales the widths of the named stages of both chains (lobuf_2_34 doubles stages 3 and 4), with the junctions to match. The kit draws the same normalised mismatch for each device at a seed, so the variants differ only in the spread that the device area gives it.

{chr(10).join(lines)}

Shifts per seed (uV):

| LO buffer | {' | '.join(str(seed) for seed in seeds)} |
|---|{'---|' * len(seeds)}
""" + "\n".join(f"| {variant} | {' | '.join(f'{value:+.2f}' for value in shifts)} |" for variant, _, _, _, shifts in rows) + "\n"
    (chain.ROOT / "doc" / f"lobuf_area_{corner}.md").write_text(text)
    print(text)


def jobs(seeds, blocks, kinds=("two_tone", "shift")):
    """Every run of the table: the sample runs, then the same without mismatch."""
    return [job for job in every_job(seeds, blocks) if job[0] in kinds]


def every_job(seeds, blocks):
    work = []
    for seed in seeds:
        work.append(("two_tone", seed, "all"))
        work.append(("shift", seed, "all"))
        work += [("two_tone", seed, f"{block}_off") for block in blocks]
    return work + [("two_tone", 0, "all"), ("shift", 0, "all")]


def key(kind, seed, variant):
    return f"{kind}:{variant}:{seed}"


def run(seeds, blocks, jobs_at_once, kinds=("two_tone", "shift")):
    header_text, cells = headers.current(), chain.netlist()
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    folder = results_folder(corner, bool(blocks))
    folder.mkdir(parents=True, exist_ok=True)
    variants = {"all": cells, **{f"{block}_off": cells_without(cells, block, folder) for block in blocks}}
    started = close_spectrum.describe_run()

    def one(item):
        kind, seed, variant = item
        started = time.monotonic()
        if kind == "two_tone":
            found = two_tone_job(header_text, variants[variant], folder, seed, variant)
        else:
            found = shift_job(header_text, cells, folder, seed)
        found["minutes"] = (time.monotonic() - started) / 60
        print(f"{key(*item)} done in {found['minutes']:.1f} min", flush=True)
        return key(*item), found

    with ThreadPoolExecutor(max_workers=max(1, jobs_at_once)) as pool:
        results = dict(pool.map(one, jobs(seeds, blocks, kinds)))
    if set(kinds) != {"two_tone", "shift"}:
        # a rerun of some kinds keeps the other runs of the saved table, and says so
        saved = json.loads((folder / "results.json").read_text())
        saved["results"].update(results)
        saved["run"] = f"{saved.get('run', 'an earlier run')}; {', '.join(kinds)} runs again at {started}"
    else:
        saved = {"corner": corner, "seeds": list(seeds), "blocks": list(blocks), "run": started, "results": results}
    (folder / "results.json").write_text(json.dumps(saved, indent=1))
    print(f"results = {folder / 'results.json'}")
    table(bool(blocks))


def figures(saved, f_out, folder):
    """Per seed: the chain's IM2 at code 0, with each block's mismatch off, and the model's IIP2 from the shift."""
    results = saved["results"]
    nominal = results[key("two_tone", 0, "all")]
    nominal_im2 = complex(*nominal["im2"])
    a5 = fifth.coefficient(nominal_im2, [complex(*pin) for pin in nominal["pins"]],
                           [complex(*value) for value in nominal["fundamentals"]], fifth.OFFSETS, f_out)
    less = results[key("shift", 0, "all")]["b2"]
    rows = []
    for seed in saved["seeds"]:
        chain_run, shift = results[key("two_tone", seed, "all")], results[key("shift", seed, "all")]
        im2 = complex(*chain_run["im2"])
        found = onetone.Shift(shift["lo_mean_v"], shift["lo_mean_v"] + shift["shift_v"], complex(*shift["pin"]),
                              complex(*shift["output"]), shift.get("supply_ma", math.nan))
        parameters = model_blocks.shift_parameters(found, f_out, less=less, a5=a5)
        pins = [complex(*pin) for pin in chain_run["pins"]]
        predicted = model.two_tone(parameters, folder / "model", pins, name=f"model_seed{seed}")
        rows.append({
            "seed": seed,
            "im2_uv": abs(im2) * 1e6,
            "mismatch_uv": abs(im2 - nominal_im2) * 1e6,
            "mismatch_deg": math.degrees(cmath.phase(im2 - nominal_im2)),
            "iip2_dbm": chain_run["iip2_dbm"],
            "off_uv": {block: abs(complex(*results[key("two_tone", seed, f"{block}_off")]["im2"])) * 1e6
                       for block in saved["blocks"]},
            "shift_uv": shift["shift_v"] * 1e6,
            "model_iip2_dbm": predicted.iip2_dbm,
            "error_db": predicted.iip2_dbm - chain_run["iip2_dbm"],
        })
    floor = {"im2_uv": abs(nominal_im2) * 1e6, "shift_uv": results[key("shift", 0, "all")]["shift_v"] * 1e6, "a5": a5}
    return rows, floor


def worst_of(rows, name):
    """The row with the lowest value of name, the lower seed on a tie."""
    if not rows:
        raise ValueError("no samples to choose from")
    return min(rows, key=lambda row: (row[name], row["seed"]))


def count(rows, one, many):
    return {0: f"none {one}", 1: f"one {one}"}.get(len(rows), f"{len(rows)} {many}")


def seeds_of(rows):
    return f" (seed{'s' if len(rows) > 1 else ''} {', '.join(str(row['seed']) for row in rows)})" if rows else ""


def write_table(saved, rows, floor, f_out, target):
    blocks = saved["blocks"]
    short = {block: block.removeprefix("tidmix_") for block in blocks}
    head = ["seed", "chain IM2 (uV)", "less the floor (uV, deg)", "chain IIP2 (dBm)",
            *(f"{short[block]} mismatch off (uV)" for block in blocks), "one-tone shift (uV)", "model IIP2 (dBm)", "model less chain (dB)"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for row in rows:
        cells = [f"{row['seed']}", f"{row['im2_uv']:.2f}", f"{row['mismatch_uv']:.2f} at {row['mismatch_deg']:+.0f}",
                 f"{row['iip2_dbm']:+.1f}", *(f"{row['off_uv'][block]:.2f}" for block in blocks), f"{row['shift_uv']:+.2f}",
                 f"{row['model_iip2_dbm']:+.1f}", f"{row['error_db']:+.2f}"]
        lines.append("| " + " | ".join(cells) + " |")
    chain_worst, model_worst = worst_of(rows, "iip2_dbm"), worst_of(rows, "model_iip2_dbm")
    below = [row for row in rows if row["iip2_dbm"] < 50]
    missed = [row for row in below if abs(row["error_db"]) > 1.5]
    crossed = [row for row in rows if (row["iip2_dbm"] < 50) != (row["model_iip2_dbm"] < 50)]
    seeds = saved["seeds"]
    text = f"""# IM2 of each sample at {saved['corner']}

This page is written by `make decomposition CORNER={saved['corner']}` and is not edited by hand. Run: {saved.get('run') or close_spectrum.describe_run()}, on the extracted core, code 0, seeds {seeds[0]} to {seeds[-1]}.

The chain's 20 MHz IM2 comes from the -25 dBm two-tone at 2.46 and 2.48 GHz. Without mismatch the same bin reads {floor['im2_uv']:.2f} uV, the fifth-order product 3 f1 - 2 f2, and the model's a5 = {floor['a5']:.4g} V/V^5 is fitted to it. A block's column is the chain with the kit's mismatch turned off inside that block alone, in the bench's own copy of the cells. The one-tone shift is the change of the differential output's mean when a -22 dBm tone at 2.46 GHz is added to the LO; without mismatch it is {floor['shift_uv']:+.2f} uV, which the model's b2 leaves out. The model's IIP2 takes b2 from the shift, a5, its gain from the one-tone run and the output pole at {f_out / 1e6:.0f} MHz from the load alone.

{chr(10).join(lines)}

The chain's worst sample here is seed {chain_worst['seed']} ({chain_worst['iip2_dbm']:+.1f} dBm) and the model's is seed {model_worst['seed']} ({model_worst['model_iip2_dbm']:+.1f} dBm). Of the {len(below)} samples below +50 dBm on the chain, {count(missed, 'misses', 'miss')} the chain by more than 1.5 dB{seeds_of(missed)}, and {count(crossed, 'lies', 'lie')} on the other side of +50 dBm in the model{seeds_of(crossed)}.
"""
    target.write_text(text)
    return text


def table(blocks=True):
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    folder = results_folder(corner, blocks)
    saved = json.loads((folder / "results.json").read_text())
    f_out = model_blocks.load_pole(headers.plain(headers.current()), chain.netlist(), folder / "load")
    rows, floor = figures(saved, f_out, folder)
    print(write_table(saved, rows, floor, f_out, document(corner, blocks)))


def seed_range(text):
    first, _, last = text.partition("-")
    seeds = range(int(first), int(last or first) + 1)
    if not seeds or seeds.start < 1:
        raise ValueError(f"seeds {text!r} must be a range of sample numbers such as 1-8")
    return seeds


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m tidmix.decompose")
    parser.add_argument("command", choices=["run", "table", "area", "area-table"])
    parser.add_argument("--seeds", default="1-8")
    parser.add_argument("--blocks", default=",".join(BLOCKS), help="blocks whose mismatch is turned off in turn; 'none' for none")
    parser.add_argument("--scales", default="2:1234,2:34,2:12,4:12", help="LO buffer width scales and the stages they apply to")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--only", choices=["two_tone", "shift"], help="run one kind again and keep the saved table's others")
    options = parser.parse_args(argv)
    blocks = [] if options.blocks == "none" else options.blocks.split(",")
    for block in blocks:
        if block not in chain.LEAVES:
            raise ValueError(f"unknown block {block}; known: {', '.join(chain.LEAVES)}")
    if options.command == "table":
        table(bool(blocks))
        return
    if options.command == "area-table":
        area_table()
        return
    if options.command == "area":
        scales = [(float(scale), tuple(int(stage) for stage in stages)) for scale, stages in
                  (item.split(":") for item in options.scales.split(","))]
        area(seed_range(options.seeds), scales, options.jobs)
        return
    run(seed_range(options.seeds), blocks, options.jobs, (options.only,) if options.only else ("two_tone", "shift"))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ngspice.SimulationError, spectrum.RecordError, headers.HeaderError, ValueError, OSError) as error:
        sys.exit(f"error: {type(error).__name__}: {error}")
