"""Testbench, reset test and synthesis check of the trim register tidmix_trim, failures counted."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "logic" / "tidmix_trim.sv"
BENCHES = {
    "bench": ROOT / "logic" / "tb_tidmix_trim.sv",
    "reset": ROOT / "logic" / "tb_tidmix_trim_reset.sv",
}
TOOLS = ("iverilog", "vvp", "yosys")

# Twelve registers, each on the rising clk edge with an active-low reset to 0 (one with an enable of
# either sense), and nothing else that stores. The first check runs ahead of synth, which would
# otherwise resolve a net with two drivers silently.
SYNTHESIS = """read_slang {rtl}
hierarchy -check -top tidmix_trim
proc
check -assert
synth -top tidmix_trim
select -assert-none t:$_DLATCH* t:$_SR_* t:$dlatch* t:$sr t:$_ALDFF* t:$_DFFSR*
select -assert-count 12 t:$_DFF*
select -assert-count 12 t:$_DFF_PN0_ t:$_DFFE_PN0P_ t:$_DFFE_PN0N_
check -assert
stat
"""

RESULT = re.compile(r"^(failures|checks) = (\d+)$")


class LogicError(RuntimeError):
    """A tool that is missing or failed, or a bench that gave no result."""


def bench_result(text):
    """Failures and checks of a bench's output, each printed exactly once."""
    found = {}
    for line in text.splitlines():
        if not re.match(r"^\s*(failures|checks)\b", line):
            continue
        match = RESULT.match(line.strip())
        if not match:
            raise LogicError(f"garbled result line: {line.strip()[:80]}")
        if match[1] in found:
            raise LogicError(f"{match[1]} is printed twice")
        found[match[1]] = int(match[2])
    if "failures" not in found:
        raise LogicError("the bench printed no failures line")
    if not found.get("checks"):
        raise LogicError("the bench made no checks")
    return found["failures"], found["checks"]


def run(command, log, cwd):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=cwd, stdout=output, stderr=subprocess.STDOUT)
    return result.returncode, Path(log).read_text(errors="replace")


def synthesis_failures(folder):
    """1 if yosys finds a latch, a wrong register or a problem in the netlist, else 0."""
    script = folder / "synth.ys"
    script.write_text(SYNTHESIS.format(rtl=RTL))
    code, log = run(["yosys", "-q", "-l", "synth.log", "-s", str(script)], folder / "yosys.out", folder)
    log = (folder / "synth.log").read_text(errors="replace") if (folder / "synth.log").exists() else log
    if code == 0:
        return 0
    if "ERROR: Assertion failed" in log or "ERROR: Found " in log:
        print(f"synthesis check failed: {last_error(log)}")
        return 1
    raise LogicError(f"yosys could not synthesise tidmix_trim: {last_error(log)}")


def last_error(log):
    errors = [line.strip() for line in log.splitlines() if line.startswith("ERROR")]
    return errors[-1] if errors else "no ERROR line in its log"


def bench_failures(name, source, folder):
    image = folder / f"{name}.vvp"
    code, log = run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), str(RTL), str(source)],
                    folder / f"{name}.compile.log", folder)
    if code != 0 or not image.exists():
        raise LogicError(f"{name} does not compile:\n{log.strip()[-2000:]}")

    code, log = run(["vvp", "-n", str(image)], folder / f"{name}.log", folder)
    if code != 0:
        raise LogicError(f"{name} exited with {code}:\n{log.strip()[-2000:]}")
    failures, checks = bench_result(log)
    print(f"{name}: {failures} failures in {checks} checks")
    return failures, checks


def main():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise LogicError(f"missing: {', '.join(missing)}")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    failures = synthesis_failures(folder)
    checks = 0
    for name, source in BENCHES.items():
        bench, count = bench_failures(name, source, folder)
        failures += bench
        checks += count
    print(f"checks = {checks}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    try:
        main()
    except LogicError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
