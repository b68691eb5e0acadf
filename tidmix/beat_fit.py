"""IM2 of the chain against the beat at code 0: b2_0, b2_m and f_m fitted at three beats and checked at a fourth.

    python3 -m tidmix.beat_fit [--seed N] [--jobs N]
"""

import argparse
import cmath
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import chain, memory, model, seeds

FIT_BEATS = (5e6, 20e6, 40e6)
CHECK_BEAT = 10e6
LOAD_REFERENCE = 100e3

# A memory corner is fitted only where b2 moves by more than 3 degrees or 5 % in size across the
# fit beats: the subtraction of the products that need no mismatch leaves about that much scatter.
FLAT_DEGREES = 3.0
FLAT_SIZE = 0.05
FIT_TOLERANCE = 0.03


class FitError(ValueError):
    """Beat phasors that cannot give b2_0, b2_m and f_m."""


@dataclass
class BeatFit:
    b2_0: float
    b2_m: float
    f_m: float
    phase_deg: float
    memory: bool
    spread_deg: float
    size_spread: float
    residual: float = 0.0

    def at(self, beat):
        value = self.b2_0 + (self.b2_m * model.pole(beat, self.f_m) if self.memory else 0)
        return cmath.rect(1, math.radians(self.phase_deg)) * value


def half_turn(degrees):
    """An angle folded into -90 to +90 degrees, and the sign that the fold takes off."""
    folded = (degrees + 90) % 180 - 90
    return folded, 1 if math.cos(math.radians(degrees - folded)) > 0 else -1


def check_beats(beats, phasors):
    beats = [float(beat) for beat in beats]
    phasors = [complex(value) for value in phasors]
    if len(beats) != len(phasors):
        raise FitError(f"{len(beats)} beats but {len(phasors)} phasors")
    if len(beats) < 3:
        raise FitError(f"{len(beats)} beats; b2_0, b2_m and f_m need at least 3")
    if not all(math.isfinite(beat) and beat > 0 for beat in beats) or len(set(beats)) != len(beats):
        raise FitError(f"beats {beats} are not distinct positive frequencies")
    if not all(cmath.isfinite(value) and value != 0 for value in phasors):
        raise FitError("a beat phasor is zero or not a finite number")
    return np.array(beats), np.array(phasors)


def fit_memory(beats, phasors):
    """Real b2_0, b2_m and f_m, with a common phase, of b2(f) = b2_0 + b2_m / (1 + j f / f_m).

    Refuses beats that cannot place the corner: every beat above it, or every beat below it.
    """
    beats, phasors = check_beats(beats, phasors)
    sizes = np.abs(phasors)
    spread = memory.phase_spread(np.degrees(np.angle(phasors)))
    size_spread = float(sizes.max() / sizes.min() - 1)
    scale = float(np.mean(sizes))

    if spread <= FLAT_DEGREES and size_spread <= FLAT_SIZE:
        phase, _ = half_turn(math.degrees(cmath.phase(np.sum(phasors))))
        b2_0 = float(np.mean((phasors * cmath.rect(1, -math.radians(phase))).real))
        return BeatFit(b2_0, 0.0, math.nan, phase, False, spread, size_spread)

    def residuals(values):
        b2_0, b2_m, log_corner, phase = values
        model = cmath.rect(1, phase) * (b2_0 + b2_m / (1 + 1j * beats / math.exp(log_corner)))
        difference = (phasors - model) / scale
        return np.concatenate([difference.real, difference.imag])

    best = None
    phases = np.radians(np.arange(-90.0, 90.0, 0.5))
    turned = phasors[None, :] * np.exp(-1j * phases)[:, None] / scale
    targets = np.concatenate([turned.real, turned.imag], axis=1)
    for corner in np.geomspace(beats.min() / 20, beats.max() * 20, 241):
        shape = 1 / (1 + 1j * beats / corner)
        basis = np.column_stack([np.concatenate([np.ones_like(beats), np.zeros_like(beats)]),
                                 np.concatenate([shape.real, shape.imag])])
        solutions = np.linalg.lstsq(basis, targets.T, rcond=None)[0]
        costs = np.sum((basis @ solutions - targets.T) ** 2, axis=0)
        index = int(np.argmin(costs))
        if best is None or costs[index] < best[0]:
            best = (costs[index], [solutions[0, index] * scale, solutions[1, index] * scale, math.log(corner), phases[index]])
    result = least_squares(residuals, best[1], x_scale=[scale, scale, 1.0, 0.1], xtol=1e-12, ftol=1e-12, gtol=1e-12)
    b2_0, b2_m, log_corner, phase = result.x
    corner = math.exp(log_corner)
    residual = float(np.sqrt(np.mean(result.fun**2)))

    if corner <= beats.min():
        raise FitError(f"every beat lies above the fitted corner ({corner / 1e6:.3g} MHz), so b2_m and f_m "
                       "cannot be told apart; add a beat below the corner")
    if corner >= beats.max():
        raise FitError(f"every beat lies below the fitted corner ({corner / 1e6:.3g} MHz), so b2_m and f_m "
                       "cannot be told apart; add a beat above the corner")
    if residual > FIT_TOLERANCE:
        raise FitError(f"b2_0 + b2_m / (1 + j f / f_m) misses the beat phasors by {100 * residual:.1f} % rms")
    phase, sign = half_turn(math.degrees(phase))
    return BeatFit(sign * b2_0, sign * b2_m, corner, phase, True, spread, size_spread, residual)


def beat_b2(seeded, plain, load, reference):
    """b2 per gate |x|^2 that mismatch makes at one beat, with the load's response taken off.

    The run without mismatch is turned to the seed run's gate phases and taken off, as in
    python3 -m tidmix.memory, which removes the products that need no mismatch.
    """
    ratios = [result.im2 / (result.gate[1] * result.gate[0].conjugate()) for result in (seeded, plain)]
    return (ratios[0] - ratios[1]) / (2 * load / reference)


def beat_runs(header_text, cells, folder, seed, beats, jobs):
    """Two-tones at code 0 at each beat, at the seed and without mismatch, and the load at each beat."""
    def run(item):
        beat, sample = item
        tones = (chain.LO + memory.LOW_IF, chain.LO + memory.LOW_IF + beat)
        name = f"beat_{beat / 1e6:g}mhz_seed{sample}"
        return item, chain.two_tone(header_text, cells, folder, sample, 0, name=name, tones=tones,
                                    window=memory.window_for(beat))

    items = [(beat, sample) for beat in beats for sample in (seed, 0)]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        results = dict(pool.map(run, items))
    loads = {beat: memory.load_transimpedance(header_text, cells, Path(folder) / "load", beat)
             for beat in [LOAD_REFERENCE, *beats]}
    return results, loads


def beat_fit(header_text, cells, folder, seed, jobs):
    beats = sorted([*FIT_BEATS, CHECK_BEAT])
    results, loads = beat_runs(header_text, cells, folder, seed, beats, jobs)
    b2 = {beat: beat_b2(results[beat, seed], results[beat, 0], loads[beat], loads[LOAD_REFERENCE]) for beat in beats}
    for beat in beats:
        role = "check" if beat == CHECK_BEAT else "fit"
        print(f"beat {beat / 1e6:g} MHz ({role}): b2 {abs(b2[beat]):.6f} V/V^2 at {math.degrees(cmath.phase(b2[beat])):+.2f} deg, "
              f"untrimmed iip2 {results[beat, seed].iip2_dbm:.2f} dBm, without mismatch {results[beat, 0].iip2_dbm:.2f} dBm")
    fit = fit_memory(FIT_BEATS, [b2[beat] for beat in FIT_BEATS])
    print(f"phase_spread_deg = {fit.spread_deg:.2f}")
    print(f"size_spread_pct = {100 * fit.size_spread:.2f}")
    print(f"memory = {int(fit.memory)}")
    print(f"b2_0 = {fit.b2_0:.6g}")
    if fit.memory:
        print(f"b2_m = {fit.b2_m:.6g}")
        print(f"f_m_mhz = {fit.f_m / 1e6:.4g}")
        print(f"fit_residual_pct = {100 * fit.residual:.3f}")
    else:
        print(f"no memory: b2 stays within {FLAT_DEGREES:g} degrees and {100 * FLAT_SIZE:g} % from "
              f"{min(FIT_BEATS) / 1e6:g} to {max(FIT_BEATS) / 1e6:g} MHz, so b2_m is near 0 and f_m is undetermined")
    print(f"phase_deg = {fit.phase_deg:.3f}")
    predicted = fit.at(CHECK_BEAT)
    error = abs(b2[CHECK_BEAT] - predicted) / abs(b2[CHECK_BEAT])
    turn = math.degrees(cmath.phase(b2[CHECK_BEAT] / predicted))
    print(f"check_error_pct = {100 * error:.3f}")
    print(f"check_phase_error_deg = {turn:+.3f}")
    return fit, results, loads, 100 * error


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m tidmix.beat_fit")
    parser.add_argument("--seed", type=int, default=0, help="mismatch seed; 0 picks the IIP2 seed from the offsets")
    parser.add_argument("--jobs", type=int, default=1)
    options = parser.parse_args(argv)
    text, cells, folder, vdd = seeds.setting()
    folder = folder / "beat-fit"
    seed = seeds.seed_for(text, cells, folder, vdd, options.seed)
    beat_fit(text, cells, folder, seed, options.jobs)


if __name__ == "__main__":
    seeds.command(main, model.ModelError)
