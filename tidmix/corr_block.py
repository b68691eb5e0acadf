"""Binary weight of the correction array alone: the IM2 current of segment 4 against segment 0.

The gate carries the two tones that the chain puts on the transconductor gate, vb_sq comes from
tidmix_bias, and out_p and out_n are held at the load's DC level by sources that read the current.
Each code's weight is its 20 MHz current less that of code 0, from a coherent window after settling.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import chain, corr
from . import header as headers
from . import ngspice, spectrum

ROOT = Path(__file__).resolve().parent.parent
CODES = [0, 1, 16, 31, -31]

# about what the -25 dBm two-tone puts on the M_gm gate at tt, and the chain's DC levels
TONE_PEAK = 0.02
LEVELS = {"gate": 0.65, "out_p": 1.55, "out_n": 1.55}


def weights(header_text, cells, folder, vdd):
    """The 20 MHz current that each code adds into out_p and out_n, in amperes."""
    gate = [TONE_PEAK + 0j, TONE_PEAK + 0j]
    ngspice.run(corr.array_deck(header_text, cells, gate, LEVELS, vdd, CODES), folder, "array", minutes=20)
    found = {}
    for code in CODES:
        time, currents = spectrum.read_wrdata(folder / f"array_{code:+d}.data", 2)
        found[code] = [spectrum.phasors(time, current, corr.ARRAY_SETTLE, chain.WINDOW, [corr.BEAT], corr.ARRAY_STEP)[0]
                       for current in currents]
    base = found.pop(0)
    return {code: [value - zero for value, zero in zip(pair, base)] for code, pair in found.items()}


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    vdd = float(os.environ.get("SIGNOFF_VDD") or headers.CORNERS[corner][1])
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / f"corr_block_{corner}")
    folder.mkdir(parents=True, exist_ok=True)
    netlist = os.environ.get("SIGNOFF_NETLIST") or ROOT / "circuits" / "tidmix_corr.spice"

    # signoff's netlist holds the array alone, so the bias that sets vb_sq is added here
    cells = folder / "array_cells.spice"
    cells.write_text(f".include {netlist}\n.include {ROOT / 'circuits' / 'tidmix_bias.spice'}\n")

    found = weights(headers.current(), cells, folder, vdd)
    unit, segment, full_p, full_n = found[1][0], found[16][0], found[31][0], found[-31][1]
    ratio = segment / unit
    for code in (1, 16, 31):
        print(f"code {code:+d}: {abs(found[code][0]) * 1e9:.4f} nA at {np.degrees(np.angle(found[code][0])):+.2f} deg into out_p")
    print(f"code -31: {abs(full_n) * 1e9:.4f} nA at {np.degrees(np.angle(full_n)):+.2f} deg into out_n")
    print(f"unit_na = {abs(unit) * 1e9:.4f}")
    print(f"ratio = {abs(ratio):.5f}")
    print(f"ratio_phase_deg = {np.degrees(np.angle(ratio)):.4f}")
    print(f"weight_error_pct = {100 * abs(ratio / 16 - 1):.4f}")
    print(f"ab_mismatch_pct = {100 * abs(full_p - full_n) / abs(full_p):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, spectrum.RecordError, headers.HeaderError, KeyError, ValueError) as error:
        sys.exit(f"error: {type(error).__name__}: {error}")
