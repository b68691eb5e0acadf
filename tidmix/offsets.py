"""The IIP2 seed from DC trip points of every LO buffer stage and the switch pair's current split."""

# What the pick leaves out: a trip point holds the ratio of a stage's n and p drive, so it moves with
# any mismatch of one device against the other, but it counts the stage as switching when its input
# crosses the trip, so the part of each delay that the output current sets is not in it. Neither is a
# common change of both devices' drive, which scales the rising and falling delays alike: it shifts
# the chain's edges in time and leaves the on-time alone, except by the change times the difference of
# the two delays, large only in the skewed last stage. The crowbar current at a trip shows drive, but
# it takes a delay model to turn it into time, so no drive term is read. The weights are the slews of
# the run without mismatch, and the switch pair's term is its DC split at the bench LO's edge rate.

import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.stats import rankdata

from . import chain
from . import header as headers
from . import ngspice, spectrum

STAGES = 4
CHAINS = {
    "p": ("lo_p", "xtop.xlobuf.p1", "xtop.xlobuf.p2", "xtop.xlobuf.p3", "xtop.gp"),
    "n": ("lo_n", "xtop.xlobuf.n1", "xtop.xlobuf.n2", "xtop.xlobuf.n3", "xtop.gn"),
}

# Each stage's trip comes from a sweep of its own, since the later stages switch within microvolts
# of the LO input. The sweep spans the stage's input WINDOW either side of its trip without mismatch,
# found in the previous stage's sweep, in steps of 20 mV of that input whatever the stage's gain.
# Every sweep starts one step early: ngspice's meas misses a crossing in the first interval.
WINDOW = 0.04
POINTS = 5
REFERENCE_WINDOW = 0.2
REFERENCE_POINTS = 21
REFERENCE_PERIODS = 4
REFERENCE_STEP = 1e-12

# In HSPICE compatibility mode ngspice solves every DC point from scratch, and the bias start-up
# converges that way only through gmin stepping, about 0.3 s a point. Set the bias and top-level
# nets from the run without mismatch; then each point converges directly in some 15 iterations.
NODESET = re.compile(r"^xtop\.(?:[a-z0-9_]+|xbias\.[a-z0-9_.]+)$")
LO_NETS = {"xtop.gp", "xtop.gn"}
SUPPLY = re.compile(r"(?im)^\.param\s+vdd\s*=\s*([-+0-9.e]+)\s*$")


class OffsetError(ValueError):
    """A run that cannot give a trip point, a slew or a current split."""


@dataclass(frozen=True)
class Row:
    seed: int
    stage_ps: tuple
    switch_ps: float

    @property
    def lo_ps(self):
        return sum(self.stage_ps)

    @property
    def total_ps(self):
        return self.lo_ps + self.switch_ps


@dataclass(frozen=True)
class Reference:
    trips: dict
    weights: dict
    nodeset: dict


def on_time_change(shifts, weights):
    """Change of a chain's last output high time for trip shifts of stages 1 to 4.

    A trip higher by d on stage k keeps that stage's output high d / S_rise + d / S_fall longer,
    and each later inverter turns that into the opposite change.
    """
    if len(shifts) != STAGES or len(weights) != STAGES:
        raise OffsetError(f"expected {STAGES} stages, got {len(shifts)} shifts and {len(weights)} weights")
    return [(-1) ** (STAGES - stage) * shift * weight
            for stage, (shift, weight) in enumerate(zip(shifts, weights), start=1)]


def stage_skews(shifts_p, shifts_n, weights_p, weights_n):
    """Gain in switch p's on-time per LO edge from each stage of both chains, as chain.lo_skew counts it."""
    return tuple((gain_p - gain_n) / 2 for gain_p, gain_n in zip(on_time_change(shifts_p, weights_p),
                                                                 on_time_change(shifts_n, weights_n)))


def edge_slews(time, values, level):
    """Slope of a waveform where it last rises through level and where it last falls through it."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    above = values > level
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    slopes = {}
    for index in crossings:
        slope = (values[index + 1] - values[index]) / (time[index + 1] - time[index])
        slopes["rise" if slope > 0 else "fall"] = slope
    if set(slopes) != {"rise", "fall"}:
        raise OffsetError(f"waveform does not both rise and fall through {level:.4f} V")
    return slopes["rise"], -slopes["fall"]


def measured(log_text, names):
    """The named 'name = number' values of a log; a missing or garbled one fails."""
    found = ngspice.values(log_text)
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise OffsetError(f"log has no value for {', '.join(missing)}")
    return {name: found[name] for name in names}


def worst(rows):
    return chain.worst_seed(rows)


def rank_correlation(first, second):
    """Spearman's rank correlation of two sequences, ties at their mean rank."""
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    if first.shape != second.shape or first.ndim != 1:
        raise ValueError(f"sequences differ in length: {first.size} and {second.size}")
    if first.size < 3:
        raise ValueError(f"rank correlation needs 3 values at least, got {first.size}")
    ranks = [rankdata(values) for values in (first, second)]
    if any(np.ptp(values) == 0 for values in ranks):
        raise ValueError("a sequence whose values are all equal has no rank order")
    return float(np.corrcoef(*ranks)[0, 1])


def supply(header_text):
    found = SUPPLY.findall(header_text)
    if len(found) != 1:
        raise headers.HeaderError(f"header has {len(found)} lines setting vdd, expected exactly 1")
    return float(found[0])


def without_mismatch(header_text):
    if len(headers.SWITCH.findall(header_text)) != 1:
        raise headers.HeaderError("header must set MC_MM_SWITCH exactly once")
    return headers.SWITCH.sub(".param MC_MM_SWITCH=0", header_text)


def dc_sources():
    return "\n".join(["Vrf rf_source 0 0", "Vlop lo_p_source 0 0", "Elon lo_n_source 0 lo_p_source 0 1",
                      chain.trim_sources(0)])


def nodeset_card(nodeset):
    return ".nodeset " + "\n+ ".join(f"v({node})={value:.9e}" for node, value in sorted(nodeset.items()))


def window_lines(name, chain_name, stage, center, half_width, points):
    """Measures of the LO input range over which stage's input spans center +- half_width."""
    lo, node = CHAINS[chain_name][0], CHAINS[chain_name][stage - 1]
    edges = (center - half_width, center + half_width)
    if stage % 2 == 0:
        edges = edges[::-1]
    return [
        f"meas dc from_{name} find v({lo}) when v({node})={edges[0]:.6f}",
        f"meas dc to_{name} find v({lo}) when v({node})={edges[1]:.6f}",
        f"let by_{name} = (to_{name} - from_{name}) / {points - 1}",
        f"let start_{name} = from_{name} - by_{name}",
        f"let stop_{name} = to_{name} + by_{name} / 2",
        f'set {name}_start = "$&start_{name}"',
        f'set {name}_stop = "$&stop_{name}"',
        f'set {name}_by = "$&by_{name}"',
    ]


def trip_line(chain_name, stage, vdd):
    nodes = CHAINS[chain_name]
    return f"meas dc trip_{chain_name}{stage} find v({nodes[stage - 1]}) when v({nodes[stage]})={vdd / 2:.6f}"


def sweep_analysis(centers, half_width, points, vdd, switch, nodeset):
    saved = [f"v({node})" for nodes in CHAINS.values() for node in nodes] + ["v(xtop.out_p)", "v(xtop.out_n)",
                                                                              f"{switch}[gm]", f"{switch}[id]"]
    low = min(centers[name, 1] for name in CHAINS) - half_width
    high = max(centers[name, 1] for name in CHAINS) + half_width
    step = (high - low) / math.ceil((high - low) / (2 * half_width / (points - 1)) - 1e-9)
    lines = [nodeset_card(nodeset), ".save " + " ".join(saved), ".control"]

    # first stage of both chains
    lines.append(f"dc Vlop {low - step:.6f} {high + step / 2:.6f} {step:.6e}")
    for name in CHAINS:
        lines.append(trip_line(name, 1, vdd))
        lines += window_lines(f"{name}2", name, 2, centers[name, 2], half_width, points)

    # later stages, a sweep each
    for name in CHAINS:
        for stage in range(2, STAGES + 1):
            lines.append(f"dc Vlop ${name}{stage}_start ${name}{stage}_stop ${name}{stage}_by")
            lines.append(trip_line(name, stage, vdd))
            if stage < STAGES:
                lines += window_lines(f"{name}{stage + 1}", name, stage + 1, centers[name, stage + 1], half_width,
                                      points)

    # both gates high
    lines += [
        f"dc Vlop {vdd:.6f} {vdd:.6f} 1",
        "let out_p_high = v(xtop.out_p)",
        "let out_n_high = v(xtop.out_n)",
        f"let switch_gm = {switch}[gm]",
        f"let switch_id = {switch}[id]",
        "print out_p_high out_n_high switch_gm switch_id",
        ".endc",
    ]
    return "\n".join(lines)


def trip_names():
    return [f"trip_{name}{stage}" for name in CHAINS for stage in range(1, STAGES + 1)]


def sweep(deck_header, cells, folder, name, centers, half_width, points, vdd, nodeset):
    analysis = sweep_analysis(centers, half_width, points, vdd, chain.probes(cells)["switch_p"], nodeset)
    deck = chain.chain_deck(deck_header, cells, dc_sources(), analysis, f"offsets {name}")
    return measured(ngspice.run(deck, folder, name), trip_names() + ["out_p_high", "out_n_high", "switch_gm",
                                                                     "switch_id"])


def reference(header_text, cells, folder, vdd):
    """Trip points and slews without mismatch, and the operating point that seeds every DC point."""
    plain = without_mismatch(header_text)

    # operating point and LO edges
    inputs = [(name, stage, node) for name, nodes in CHAINS.items() for stage, node in enumerate(nodes[:-1], start=1)]
    stop = REFERENCE_PERIODS / chain.LO
    analysis = "\n".join([
        ".control",
        "op",
        "print all",
        f"tran {REFERENCE_STEP:g} {stop:.6e} 0 {REFERENCE_STEP:g}",
        "wrdata reference.data " + " ".join(f"v({node})" for *_, node in inputs),
        ".endc",
    ])
    folder = Path(folder) / "reference"
    deck = chain.chain_deck(plain, cells, chain.two_tone_sources(float("-inf"), 0), analysis, "offsets reference")
    found = ngspice.values(ngspice.run(deck, folder, "transient"))
    nodeset = {node: value for node, value in found.items() if NODESET.match(node) and node not in LO_NETS}
    if not any(node.startswith("xtop.xbias.") for node in nodeset):
        raise OffsetError("operating point of the reference run has no bias nets")

    # trips
    centers = {(name, stage): vdd / 2 for name in CHAINS for stage in range(1, STAGES + 1)}
    values = sweep(plain, cells, folder, "dc", centers, REFERENCE_WINDOW, REFERENCE_POINTS, vdd, nodeset)
    trips = {(name, stage): values[f"trip_{name}{stage}"] for name in CHAINS for stage in range(1, STAGES + 1)}

    # slews at the trips
    time, waves = spectrum.read_wrdata(folder / "reference.data", len(inputs))
    settled = time >= stop / 2
    weights = {}
    for (name, stage, node), wave in zip(inputs, waves):
        rise, fall = edge_slews(time[settled], wave[settled], trips[name, stage])
        weights[name, stage] = 1 / rise + 1 / fall
    return Reference(trips, weights, nodeset)


def seed_row(header_text, cells, folder, seed, vdd, known):
    # A folder a seed: ngspice.run rewrites the folder's .spiceinit, and a run that reads it half
    # written loses the compatibility mode and draws another sample.
    values = sweep(headers.seeded(header_text, seed), cells, Path(folder) / f"seed_{seed}", "offsets", known.trips,
                   WINDOW, POINTS, vdd, known.nodeset)

    # LO buffers
    shifts = {name: [values[f"trip_{name}{stage}"] - known.trips[name, stage] for stage in range(1, STAGES + 1)]
              for name in CHAINS}
    weights = {name: [known.weights[name, stage] for stage in range(1, STAGES + 1)] for name in CHAINS}
    stages = stage_skews(shifts["p"], shifts["n"], weights["p"], weights["n"])

    # switch pair
    drop_p, drop_n = vdd - values["out_p_high"], vdd - values["out_n_high"]
    if drop_p + drop_n <= 0 or values["switch_id"] <= 0:
        raise OffsetError(f"seed {seed}: no tail current through the switch pair with both gates high")
    split = (drop_p - drop_n) / (drop_p + drop_n)
    switch = chain.switch_skew(split, values["switch_gm"] / values["switch_id"], vdd)
    return Row(seed, tuple(part * 1e12 for part in stages), switch * 1e12)


def table(header_text, cells, folder, vdd, seeds=range(1, 31), jobs=1):
    """One row a seed: the LO buffer skew of each stage, the switch pair's skew and their sum, in ps."""
    known = reference(header_text, cells, folder, vdd)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(lambda seed: seed_row(header_text, cells, folder, seed, vdd, known), seeds))


def report(rows):
    print("seed " + " ".join(f"stage{stage}_ps" for stage in range(1, STAGES + 1)) + "    lo_ps  switch_ps  total_ps")
    for row in rows:
        print(f"{row.seed:4d} " + " ".join(f"{part:+9.4f}" for part in row.stage_ps)
              + f" {row.lo_ps:+8.4f} {row.switch_ps:+10.4f} {row.total_ps:+9.4f}")
    pick = worst(rows)
    print(f"seed = {pick.seed}")
    print(f"lo_skew_ps = {pick.lo_ps:.5f}")
    print(f"switch_skew_ps = {pick.switch_ps:.5f}")
    print(f"total_skew_ps = {pick.total_ps:.5f}")


def b2_by_seed(folder, corner="tt"):
    """The b2_0 that the model bench printed for each sample of one run."""
    found = {}
    for path in sorted(Path(folder).glob(f"{corner}_sample_*/command.log")):
        value = measured(path.read_text(errors="replace"), ["b2_0"])["b2_0"]
        found[int(path.parent.name.rsplit("_", 1)[1])] = value
    if not found:
        raise OffsetError(f"no samples of the model bench under {folder}")
    return found


def main(argv):
    text = headers.current()
    rows = table(text, chain.netlist(), chain.run_folder("offsets"), supply(text))
    report(rows)
    if argv:
        b2 = b2_by_seed(argv[0])
        seeds = [row.seed for row in rows if row.seed in b2]
        skews = [abs(row.total_ps) for row in rows if row.seed in b2]
        print(f"rank_correlation = {rank_correlation(skews, [abs(b2[seed]) for seed in seeds]):.3f}"
              f" over {len(seeds)} samples, |total skew| against |b2_0| of the model")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ngspice.SimulationError, spectrum.RecordError, headers.HeaderError, ValueError, OSError) as error:
        sys.exit(f"error: {type(error).__name__}: {error}")
