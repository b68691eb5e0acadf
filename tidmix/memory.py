"""IM2 phase of the whole chain against the beat, at the IIP2 seed and code 0.

    python3 -m tidmix.memory [--seed N] [--beats 1,5,10,20,40] [--variant NAME ...] [--jobs N]

A memoryless chain gives the same phase for IM2 / (g2 conj(g1)) at every beat, where g1 and g2 are
the gate phasors of the two tones, once the load's own phase at the beat is taken out. The lower
tone stays at LO + 60 MHz and the upper one moves with the beat.

Odd-order products of the two tones can land on the beat: with the tones at LO + 60 and LO + 80 MHz
the fifth-order product 3 f1 - 2 f2 sits at LO + 20 MHz and comes down on the 20 MHz bin with the
full conversion gain, mismatch or not. Each beat is therefore also run without mismatch, and that
record's output at the beat, turned to the seed run's gate phases, is taken off to leave the IM2
that mismatch makes. Variants are diagnostic copies of tidmix_top; they are never part of the product.
"""

import argparse
import cmath
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import chain, corr, ngspice, seeds, spectrum
from . import header as headers

LOW_IF = 60e6

# Diagnostic copies of tidmix_top: lines added before .ends, and instance lines rewritten. Every
# instance stays in place, so the mismatch draw of the seed is unchanged.
IDEAL_LO = [
    "Cdiag_gp_load gp vss 100f",
    "Cdiag_gn_load gn vss 100f",
    "Vdiag_gp gp_ideal_src vss pulse(0 1.8 0 30p 30p {0.5/2.4e9-30p} {1/2.4e9})",
    "Vdiag_gn gn_ideal_src vss pulse(1.8 0 0 30p 30p {0.5/2.4e9-30p} {1/2.4e9})",
    "Rdiag_gp gp_ideal_src gp_ideal 50",
    "Rdiag_gn gn_ideal_src gn_ideal 50",
]
VARIANTS = {
    "base": ([], {}),
    "bleed_held": (["Cdiag_bleed vb_bleed vss 1u"], {}),
    "gm_bias_held": (["Cdiag_vb_gm vb_gm vss 1u"], {}),
    "square_bias_held": (["Cdiag_vb_sq vb_sq vss 1u"], {}),
    "array_off_outputs": (["Vdiag_corr_p corr_p vss 1.55", "Vdiag_corr_n corr_n vss 1.55"],
                          {"xcorr vdd vss gate vb_sq out_p out_n": "xcorr vdd vss gate vb_sq corr_p corr_n"}),
    "ideal_lo": (IDEAL_LO, {"xsw out_p out_n gp gn tail": "xsw out_p out_n gp_ideal gn_ideal tail"}),
}


def window_for(beat):
    """Shortest window in which LO + 60 MHz, the upper tone and their beat are all whole cycles."""
    step = math.gcd(int(round(LOW_IF)), int(round(beat)))
    return 1 / step


def variant_top(name, folder):
    lines, rewrites = VARIANTS[name]
    if not lines and not rewrites:
        return chain.TOP
    text = chain.TOP.read_text()
    if text.count("\n.ends tidmix_top") != 1:
        raise ValueError("tidmix_top has no single '.ends tidmix_top' line")
    for old, new in rewrites.items():
        if text.count(old) != 1:
            raise ValueError(f"tidmix_top has no single line with {old!r}")
        text = text.replace(old, new)
    text = text.replace("\n.ends tidmix_top", "\n" + "\n".join(lines) + "\n.ends tidmix_top")
    path = Path(folder) / f"top_{name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def load_transimpedance(header_text, cells, folder, beat):
    """The load's differential transimpedance at the beat, for equal and opposite currents."""
    analysis = f"ac lin 1 {beat:g} {beat:g}\nlet z_real = real(v(if_p)-v(if_n))\nlet z_imag = imag(v(if_p)-v(if_n))\nprint z_real z_imag"
    deck = corr.LOAD_DECK.format(title="load transimpedance", header=header_text, cells=cells, p=1, n=-1, analysis=analysis)
    found = ngspice.values(ngspice.run(deck, folder, f"load_{beat / 1e6:g}mhz"))
    return complex(found["z_real"], found["z_imag"])


def load_phase(header_text, cells, folder, beat):
    """Phase of the load's differential transimpedance at the beat, in degrees."""
    return math.degrees(cmath.phase(load_transimpedance(header_text, cells, folder, beat)))


def measure(header_text, cells, folder, seed, variant, beat):
    """The seed run's output at the beat per gate product, and the same without mismatch."""
    tones = (chain.LO + LOW_IF, chain.LO + LOW_IF + beat)
    top = variant_top(variant, Path(folder) / "tops")
    ratios = []
    for sample in (seed, 0):
        name = f"{variant}_{beat / 1e6:g}mhz_seed{sample}"
        result = chain.two_tone(header_text, cells, folder, sample, 0, name=name, tones=tones, window=window_for(beat), top=top)
        g1, g2 = result.gate
        ratios.append(result.im2 / (g2 * g1.conjugate()))
        if sample == seed:
            seeded = result
    return variant, beat, seeded, ratios[0], ratios[1]


def phase_spread(phases):
    """Largest difference between any two phases in degrees, wrapped to the shorter way round."""
    spread = 0.0
    for first in phases:
        for second in phases:
            spread = max(spread, abs((first - second + 180) % 360 - 180))
    return spread


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m tidmix.memory")
    parser.add_argument("--seed", type=int, default=0, help="mismatch seed; 0 picks the IIP2 seed from the offsets")
    parser.add_argument("--beats", default="1,5,10,20,40", help="beats in MHz")
    parser.add_argument("--variant", nargs="*", default=["base"], choices=sorted(VARIANTS))
    parser.add_argument("--jobs", type=int, default=1)
    options = parser.parse_args(argv)
    beats = [float(text) * 1e6 for text in options.beats.split(",")]
    if any(beat <= 0 or beat >= 200e6 for beat in beats):
        raise ValueError("beats must lie between 0 and 200 MHz")

    header_text, cells, folder, vdd = seeds.setting()
    folder = folder / "memory"
    seed = options.seed or seeds.pick_seed(header_text, cells, folder, vdd)
    print(f"seed = {seed}")
    loads = {beat: load_phase(header_text, cells, folder / "load", beat) for beat in beats}

    work = [(variant, beat) for variant in options.variant for beat in beats]
    with ThreadPoolExecutor(max_workers=max(1, options.jobs)) as pool:
        results = list(pool.map(lambda item: measure(header_text, cells, folder, seed, *item), work))

    phases = {}
    for variant, beat, result, seeded, unmatched in results:
        raw = math.degrees(cmath.phase(seeded)) - loads[beat]
        mismatch = seeded - unmatched
        phase = math.degrees(cmath.phase(mismatch)) - loads[beat]
        phases.setdefault(variant, []).append(phase)
        print(f"{variant} beat {beat / 1e6:g} MHz: output at the beat {abs(result.im2) * 1e6:.3f} uV "
              f"({abs(seeded):.5f} /V at {raw:+.2f} deg), without mismatch {abs(unmatched):.5f} /V, "
              f"IM2 from mismatch {abs(mismatch):.5f} /V at {phase:+.2f} deg (load {loads[beat]:+.2f} deg), "
              f"iip2 {result.iip2_dbm:.2f} dBm, gain {result.gain_db:.2f} dB")
    for variant, values in phases.items():
        print(f"{variant}_phase_spread_deg = {phase_spread(values):.2f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ngspice.SimulationError, spectrum.RecordError, headers.HeaderError, ValueError, OSError) as error:
        sys.exit(f"error: {type(error).__name__}: {error}")
