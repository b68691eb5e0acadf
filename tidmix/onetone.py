"""One-tone shift: a sample's IM2 read from the mean of its differential output."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from . import chain, ngspice, spectrum

# One tone at the pair's mean power: its |x|^2 equals the -25 dBm pair's beat amplitude, and the IM2
# has no memory to 40 MHz of beat, so the shift of the output's mean is the pair's 20 MHz IM2.
TONE = chain.TONES[0]
TONE_DBM = -25.0 + 10 * math.log10(2)
IF = TONE - chain.LO

# 20 LO periods to settle, then one IF period, which holds 40 LO periods and 41 RF cycles. The run
# without the tone is periodic at the LO once settled, so four LO periods give its mean within 0.2 uV.
SETTLE = 20 / chain.LO
WINDOW = 1 / IF
LO_WINDOW = 4 / chain.LO

# The LO edges inside the buffer are 15 to 35 ps long, and a 3 ps cap read the shift 1 % low at
# seed 1 but 16 % low at seed 5 (tt, extracted).
STEP = chain.STEP

# The LO kicks back about 1.5 mV rms onto the pin, against about 13 mV rms of tone.
LOUDER = 3.0
RECORDS = ("lo_only", "one_tone")


@dataclass
class Shift:
    lo_mean: float
    tone_mean: float
    pin: complex
    output: complex
    supply_ma: float

    @property
    def shift(self):
        """Differential output mean with the tone less the mean with the LO alone (V)."""
        return self.tone_mean - self.lo_mean

    @property
    def b2(self):
        """Output shift per squared pin amplitude (V/V^2)."""
        return self.shift / abs(self.pin) ** 2

    @property
    def gain(self):
        """Pin-referred conversion gain at the tone's IF (V/V)."""
        return abs(self.output / self.pin)


def sources(tone_dbm=TONE_DBM, code=0):
    """The bench LO and a tone source that starts silent; the deck raises it for the second run."""
    lo = [line for line in chain.two_tone_sources(tone_dbm, code).splitlines() if not line.startswith("Vrf")]
    return "\n".join([f"Vrf1 rf_source 0 0 sin(0 0 {TONE:.6e})", *lo])


def analysis(tone_dbm=TONE_DBM):
    amplitude = 2 * chain.available_amplitude(tone_dbm)
    # Both runs start from the same operating point in one ngspice process, so they share the
    # sample's mismatch draw and the model files are read once.
    return "\n".join([
        ".options klu",
        ".save v(if_p) v(if_n) v(rf_in) i(vdd)",
        ".control",
        f"tran 1p {SETTLE + LO_WINDOW:.6e} 0 {STEP:g}",
        "wrdata lo_only.data v(if_p)-v(if_n) v(rf_in) i(vdd)",
        f"alter @vrf1[sin] = [ 0 {amplitude:.6e} {TONE:.6e} ]",
        f"tran 1p {SETTLE + WINDOW:.6e} 0 {STEP:g}",
        "wrdata one_tone.data v(if_p)-v(if_n) v(rf_in) i(vdd)",
        ".endc",
    ])


def run(header_text, cells, folder, title, code=0, tone_dbm=TONE_DBM, top=chain.TOP):
    """The LO-only run and the one-tone run of one deck, read into a Shift."""
    folder = Path(folder)
    deck = chain.chain_deck(header_text, cells, sources(tone_dbm, code), analysis(tone_dbm), f"one-tone shift, {title}", top)
    ngspice.run(deck, folder, "one_tone", minutes=30)
    records = [spectrum.read_wrdata(folder / f"{name}.data", 3) for name in RECORDS]
    return read(*records)


def resampled(time, values, start, window, max_step):
    time, values = spectrum.check_record(time, values, start, window, max_step)
    points = int(round(window / (max_step / 4)))
    return CubicSpline(time, values)(start + window * np.arange(points) / points)


def window_mean(time, values, start=SETTLE, window=WINDOW, max_step=STEP):
    """Mean over a window of whole periods, from the record resampled on a uniform grid."""
    return float(np.mean(resampled(time, values, start, window, max_step)))


def read(first, second, max_step=STEP):
    """A Shift from the two records, each (time, [output, pin, supply current]), given in either order.

    The run with the tone is the one whose pin swings more over the LO window; a pair in which
    neither stands out is refused.
    """
    swings = []
    for time, (_, pin, _) in (first, second):
        values = resampled(time, pin, SETTLE, LO_WINDOW, max_step)
        swings.append(float(np.std(values)))
    quiet, loud = ((first, second) if swings[1] > swings[0] else (second, first))
    if max(swings) <= LOUDER * min(swings):
        raise spectrum.RecordError(f"pin swings of {swings[0]:.3g} and {swings[1]:.3g} V rms: expected one run with the tone and one without")
    time, (output, pin, _) = loud
    return Shift(lo_mean=window_mean(quiet[0], quiet[1][0], SETTLE, LO_WINDOW, max_step),
                 supply_ma=-1e3 * window_mean(quiet[0], quiet[1][2], SETTLE, LO_WINDOW, max_step),
                 tone_mean=window_mean(time, output, SETTLE, WINDOW, max_step),
                 pin=complex(spectrum.phasors(time, pin, SETTLE, WINDOW, [TONE], max_step)[0]),
                 output=complex(spectrum.phasors(time, output, SETTLE, WINDOW, [IF], max_step)[0]))
