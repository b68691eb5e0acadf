"""Figures from the records that the plain chain and droop decks write with wrdata.

Run after a deck, in its folder: python3 -m tidmix.post chain|droop [folder]
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import spectrum

LO = 2.40e9
SETTLE = 100e-9


def pin_gain(time, output, pin, intermediate, window):
    """Conversion gain in dB from the RF pin phasor at LO + f to the differential output at f."""
    out = spectrum.phasors(time, output, SETTLE, window, intermediate)
    rf = spectrum.phasors(time, pin, SETTLE, window, [LO + f for f in intermediate])
    return [spectrum.db(a / b) for a, b in zip(out, rf)]


def chain(folder):
    time, (output, pin) = spectrum.read_wrdata(folder / "chain.data", 2)
    gain_60, gain_80 = pin_gain(time, output, pin, [60e6, 80e6], 50e-9)
    print(f"gain_60_db = {gain_60:.4f}")
    print(f"gain_80_db = {gain_80:.4f}")
    print(f"gain_db = {min(gain_60, gain_80):.4f}")


def droop(folder):
    intermediate = [1e6, 20e6, 40e6, 60e6, 80e6]
    time, (output, pin) = spectrum.read_wrdata(folder / "droop.data", 2)
    gains = pin_gain(time, output, pin, intermediate, 1e-6)
    for frequency, gain in zip(intermediate, gains):
        print(f"gain_{frequency / 1e6:.0f}mhz_db = {gain:.4f}")
    print(f"droop_db = {max(abs(gain - gains[0]) for gain in gains[1:]):.4f}")


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in ("chain", "droop"):
        sys.exit("usage: python3 -m tidmix.post chain|droop [folder]")
    folder = Path(argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        {"chain": chain, "droop": droop}[argv[1]](folder)
    except spectrum.RecordError as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main(sys.argv)
