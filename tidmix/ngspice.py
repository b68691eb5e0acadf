"""Running ngspice decks and refusing their results when the run went wrong."""

import os
import re
import subprocess
from pathlib import Path

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"

# Each of these makes a run worthless: an error, a time step that collapsed, or an operating point
# that converged only through ngspice's transient fallback (it leaves latches and bias loops unsettled).
FATAL = re.compile(
    r"^\s*(error\b|fatal\b)|error:|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"transient op|iteration limit reached|no convergence|singular matrix|unable to open|"
    r"no such vector|undefined parameter|too (few|many) parameters for subcircuit|"
    r"is not a valid .* line|unknown subckt|could not find",
    re.I | re.M,
)
VALUE = re.compile(r"^\s*([A-Za-z_@][\w.@\[\]]*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


class SimulationError(RuntimeError):
    """ngspice failed, or its log reports a run that must not be used."""


def problems(log_text, returncode=0):
    """The lines of a log that void its run, with the exit status first where it is not 0."""
    found = [f"ngspice exit status {returncode}"] if returncode else []
    found += [line.strip()[:200] for line in log_text.splitlines() if FATAL.search(line)]
    failed = re.findall(r"^\s*(?:error: )?measure\s+(\S+).*failed|^\s*\.?meas\w*\s+\w+\s+(\S+).*failed", log_text, re.I | re.M)
    found += [f"failed measure {next(name for name in names if name)}" for names in failed]
    return found


def values(log_text):
    """Every 'name = number' line of a log, the last one winning."""
    return {name.lower(): float(number) for name, number in VALUE.findall(log_text)}


def run(deck_text, folder, name, minutes=20):
    """Write deck_text to folder/name.sp, run it in batch mode and return its log text.

    Raises SimulationError on a non-zero exit, a time-out or any line of the log that voids the run.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        # Replaced whole, never rewritten in place: a run starting beside another in the same folder
        # could read a half-written file and fall out of the compatibility mode, which draws another sample.
        spare = folder / f".spiceinit.{name}"
        spare.write_text(SPICEINIT)
        spare.replace(folder / ".spiceinit")
        environment["SPICE_USERINIT_DIR"] = str(folder)
    environment["OMP_NUM_THREADS"] = "1"
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck}: ngspice ran past {minutes} minutes") from None
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    found = problems(text, done.returncode)
    if found:
        raise SimulationError(f"{deck}: " + "; ".join(found[:3]) + f" (log {log})")
    return text
