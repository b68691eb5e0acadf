"""Checks of a plain deck's log, and figures from the records that the chain and droop decks write.

Run after a deck, in its folder: python3 -m tidmix.post chain|droop|noise|log [folder]
Every command first reads the deck's run.log and exits non-zero on an error, a time-step failure,
a failed measure or an operating point that converged only through the transient fallback
(design review R12); 'log' does only that, for decks that print their figures themselves.
"""

import math
import os
import sys
from pathlib import Path

from . import ngspice, spectrum

LO = 2.40e9
SETTLE = 100e-9

# The small-signal gain and the supply current hold within 0.0001 dB and 0.0001 mW from 40 ns on at
# every corner (one 150 ns run a corner, extracted core), so the chain deck stops at 90 ns and the
# noise deck's gain run at 66 ns.
CHAIN_SETTLE = 40e-9

# The droop deck runs 1.1 us at a 5 ps step cap, within 0.015 dB of a 2 ps cap in the droop at
# ss_cold (the 10 ps cap of earlier runs read it 0.05 dB low).
DROOP_STEP = 5e-12


def pin_gain(time, output, pin, intermediate, window, max_step=2e-12, start=SETTLE):
    """Conversion gain in dB from the RF pin phasor at LO + f to the differential output at f."""
    out = spectrum.phasors(time, output, start, window, intermediate, max_step)
    rf = spectrum.phasors(time, pin, start, window, [LO + f for f in intermediate], max_step)
    return [spectrum.db(a / b) for a, b in zip(out, rf)]


def chain(folder):
    time, (output, pin) = spectrum.read_wrdata(folder / "chain.data", 2)
    gain_60, gain_80 = pin_gain(time, output, pin, [60e6, 80e6], 50e-9, start=CHAIN_SETTLE)
    print(f"gain_60_db = {gain_60:.4f}")
    print(f"gain_80_db = {gain_80:.4f}")
    print(f"gain_db = {min(gain_60, gain_80):.4f}")


def droop(folder):
    intermediate = [1e6, 20e6, 40e6, 60e6, 80e6]
    time, (output, pin) = spectrum.read_wrdata(folder / "droop.data", 2)
    gains = pin_gain(time, output, pin, intermediate, 1e-6, DROOP_STEP)
    for frequency, gain in zip(intermediate, gains):
        print(f"gain_{frequency / 1e6:.0f}mhz_db = {gain:.4f}")
    print(f"droop_db = {max(abs(gain - gains[0]) for gain in gains[1:]):.4f}")


NOISE_IF = 40e6
NOISE_WINDOW = 25e-9
NOISE_STEP = 5e-12


def noise_figure(rf_total, rf_chain, load_out, pin_per_emf, gain):
    """DSB noise factor from the held-switch RF densities, the load's IF density and the gain.

    rf_total and rf_chain are densities referred to the source EMF with and without the source
    resistor's noise; load_out is the load's differential output density at IF; gain is the
    conversion gain from the RF pin to the differential output. The source noise reaches the
    output from both sidebands.
    """
    source = rf_total - rf_chain
    if not (source > 0 and rf_chain >= 0 and load_out >= 0 and pin_per_emf > 0 and gain > 0):
        raise ValueError("noise densities or gain out of range")
    source_out = 2 * source * pin_per_emf ** 2 * gain ** 2
    return rf_total / source, rf_total / source + load_out / source_out


def noise(folder):
    found = ngspice.values((folder / "run.log").read_text(errors="replace"))
    names = ["rf_source_density", "rf_chain", "load_out", "pin_per_emf"]
    missing = [name for name in names if name not in found]
    if missing:
        raise ngspice.SimulationError(f"run.log has no {', '.join(missing)}")
    time, (output, pin) = spectrum.read_wrdata(folder / "noise.data", 2)
    gain = abs(spectrum.phasors(time, output, CHAIN_SETTLE, NOISE_WINDOW, [NOISE_IF], NOISE_STEP)[0]
               / spectrum.phasors(time, pin, CHAIN_SETTLE, NOISE_WINDOW, [LO + NOISE_IF], NOISE_STEP)[0])
    rf_total = found["rf_source_density"] + found["rf_chain"]
    held, whole = noise_figure(rf_total, found["rf_chain"], found["load_out"], found["pin_per_emf"], gain)
    print(f"noise_gain_db = {spectrum.db(gain):.3f}")
    print(f"nf_held_db = {10 * math.log10(held):.3f}")
    print(f"nf_dsb_db = {10 * math.log10(whole):.3f}")


def log(folder):
    """Refuse the run whose log reports an error, a collapsed time step or a failed operating point."""
    path = folder / "run.log"
    if not path.is_file():
        raise ngspice.SimulationError(f"no ngspice log at {path}")
    found = ngspice.problems(path.read_text(errors="replace"))
    if found:
        raise ngspice.SimulationError(f"{path}: " + "; ".join(found[:3]))
    print("log_problems = 0")


def main(argv):
    commands = {"chain": chain, "droop": droop, "noise": noise, "log": None}
    if len(argv) not in (2, 3) or argv[1] not in commands:
        sys.exit("usage: python3 -m tidmix.post chain|droop|noise|log [folder]")
    folder = Path(argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        log(folder)
        if commands[argv[1]]:
            commands[argv[1]](folder)
    except (spectrum.RecordError, ngspice.SimulationError, ValueError) as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main(sys.argv)
