"""tidmix_trim through the kit's OpenROAD flow, judged on the routed layout at the slow and fast corners."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "tidmix_trim.sdc"
TOOLS = ("make", "yosys", "openroad", "klayout")
FLOW_FOLDERS = ("logs", "objects", "reports", "results", "timing")

DRC_ENTRY = re.compile(r"^violation type:\s*(\S.*)$")
DRC_DETAIL = re.compile(r"^\s+(srcs|bbox|comment)\b")
DRC_LOG_COUNT = re.compile(r"Number of violations = (\d+)\.")
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")


class FlowError(RuntimeError):
    """A flow step, report or figure that can't be trusted."""


def drc_count(report, log):
    """Detailed-routing violations in the router's report, which must agree with its own log."""
    entries = 0
    for number, line in enumerate(report.splitlines(), 1):
        if not line.strip():
            continue
        if DRC_ENTRY.match(line):
            entries += 1
        elif not (entries and DRC_DETAIL.match(line)):
            raise FlowError(f"DRC report line {number} is not a violation entry: {line.strip()[:80]}")

    counts = DRC_LOG_COUNT.findall(log)
    if not counts:
        raise FlowError("the detailed-routing log gives no final violation count")
    if int(counts[-1]) != entries:
        raise FlowError(f"the DRC report lists {entries} violations, the routing log {counts[-1]}")
    return entries


def figures(text, names):
    """The named 'name = number' lines of a tool's output, each present exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise FlowError(f"{match[1]} is printed twice")
        try:
            value = float(match[2])
        except ValueError:
            raise FlowError(f"{match[1]} is not a number: {match[2]}") from None
        if not math.isfinite(value):
            raise FlowError(f"{match[1]} is {match[2]}")
        found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise FlowError(f"no {', '.join(missing)} in the output")
    return found


def worst_slack(slacks):
    """The least slack and where it is, from {(corner, check): ns}."""
    if not slacks:
        raise FlowError("no slack to judge")
    for where, value in slacks.items():
        # OpenSTA reports about 1e30 where no path is constrained
        if abs(value) >= 1e6:
            raise FlowError(f"{' '.join(where)} slack is {value:g} ns, so no path was timed")
    where = min(slacks, key=slacks.get)
    return slacks[where], where


def run(command, log, cwd, env=None):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=output, stderr=subprocess.STDOUT)
    text = Path(log).read_text(errors="replace")
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-20:])
        raise FlowError(f"{command[0]} exited with {result.returncode} (log {log}):\n{tail}")
    return text


def make_values(folder, names):
    """Variables of the design configuration, as the flow's Makefile expands them."""
    command = ["make", "-s", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={folder}"] + [f"print-{name}" for name in names]
    text = run(command, folder / "variables.log", folder)
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the design configuration sets no {', '.join(missing)}")
    return values


def openroad(script, log, folder, **variables):
    env = dict(os.environ, **{f"TIDMIX_{key.upper()}": str(value) for key, value in variables.items()})
    return run(["openroad", "-no_init", "-threads", "1", "-exit", str(ROOT / "flow" / script)], log, folder, env)


def main():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name) or not Path(os.environ[name]).is_dir():
            missing.append(f"${name}")
    if missing:
        raise FlowError(f"missing: {', '.join(missing)}")

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # every run starts empty, since make would otherwise keep an earlier run's steps
    for name in FLOW_FOLDERS:
        shutil.rmtree(folder / name, ignore_errors=True)
    (folder / "timing").mkdir()

    # the stock flow
    run(["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}",
         "NUM_CORES=1"], folder / "make.log", folder)

    values = make_values(folder, ["CORNERS", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"])
    corners = values["CORNERS"].split()
    values.update(make_values(folder, [f"{corner.upper()}_LIB_FILES" for corner in corners]
                              + [f"TIDMIX_{corner.upper()}_RC_RULES" for corner in corners]))
    odb = Path(values["RESULTS_DIR"]) / "6_final.odb"
    drc_report = Path(values["REPORTS_DIR"]) / "5_route_drc.rpt"
    route_log = Path(values["LOG_DIR"]) / "5_2_route.log"
    for path in (odb, drc_report, route_log):
        if not path.is_file():
            raise FlowError(f"the flow wrote no {path}")

    # violations
    drc = drc_count(drc_report.read_text(errors="replace"), route_log.read_text(errors="replace"))
    layout = figures(openroad("layout.tcl", folder / "timing" / "layout.log", folder, odb=odb),
                     ["unrouted_nets", "antenna_nets", "cells", "cell_area_um2", "core_area_um2"])

    # timing, one corner loaded at a time
    slacks = {}
    for corner in corners:
        lib = values[f"{corner.upper()}_LIB_FILES"]
        if len(lib.split()) != 1:
            raise FlowError(f"corner {corner} has {len(lib.split())} Liberty files, expected one")
        text = openroad("timing.tcl", folder / "timing" / f"{corner}.log", folder, odb=odb, sdc=SDC, lib=lib,
                        rc_rules=values[f"TIDMIX_{corner.upper()}_RC_RULES"],
                        spef=folder / "timing" / f"{corner}.spef")
        timing = figures(text, ["unannotated_drivers", "check_setup_lines", "setup_slack_ns", "hold_slack_ns"])
        if timing["unannotated_drivers"] or timing["check_setup_lines"]:
            raise FlowError(f"at {corner}, {timing['unannotated_drivers']:g} loaded drivers lack parasitics and "
                            f"check_setup reports {timing['check_setup_lines']:g} lines (timing/{corner}.log)")
        slacks[(corner, "setup")] = timing["setup_slack_ns"]
        slacks[(corner, "hold")] = timing["hold_slack_ns"]
    slack, where = worst_slack(slacks)

    violations = drc + layout["antenna_nets"] + layout["unrouted_nets"]
    print(f"violations = {violations:g}")
    print(f"slack_ns = {slack:.3f}")
    print(f"drc_violations = {drc}")
    print(f"antenna_nets = {layout['antenna_nets']:g}")
    print(f"unrouted_nets = {layout['unrouted_nets']:g}")
    for (corner, check), value in slacks.items():
        print(f"{check}_slack_{corner}_ns = {value:.3f}")
    print(f"cells = {layout['cells']:g}")
    print(f"cell_area_um2 = {layout['cell_area_um2']:.1f}")
    print(f"core_area_um2 = {layout['core_area_um2']:.1f}")
    print(f"worst slack: {where[1]} at the {where[0]} corner")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
