"""Trimmed runs of chosen samples, and the model's error at the sample that it ranks worst of the 30.

    python3 -m tidmix.worst --seed N
"""

import argparse
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from . import chain, corr, fifth, model, onetone, trim
from . import header as headers
from .model_blocks import load_pole, shift_parameters
from .seeds import command, report, setting


@dataclass
class Trims:
    f_out: float
    floor: chain.TwoTone
    a5: float
    samples: dict
    shift: onetone.Shift
    shift_floor: onetone.Shift


def trim_samples(header_text, cells, folder, vdd, samples, one_tone_seed):
    """Each sample at code 0 and at the code that the model chooses, the chain without mismatch, and the
    one-tone pairs of one sample and of the chain without mismatch.

    Runs that need nothing from each other go side by side, one ngspice process each, at most three at
    once beside signoff's own points. Every wait inside the pool is on a run that was queued earlier.
    """
    f_out = load_pole(headers.plain(header_text), cells, folder / "load")
    with ThreadPoolExecutor(max_workers=3) as pool:
        nominal = pool.submit(trim.no_mismatch, header_text, cells, folder)
        shift = pool.submit(onetone.run, headers.seeded(header_text, one_tone_seed), cells, folder / "one_tone",
                            f"seed {one_tone_seed}")
        shift_floor = pool.submit(onetone.run, headers.plain(header_text), cells, folder / "one_tone_no_mismatch",
                                  "no mismatch")
        untrimmed = {seed: pool.submit(chain.two_tone, header_text, cells, folder / f"seed{seed}", seed, 0, name="code0")
                     for seed in samples}
        floor, record = nominal.result()
        choices = {seed: pool.submit(trim.choose, header_text, cells, folder / f"seed{seed}", seed, vdd, untrimmed[seed].result(),
                                     floor=floor.im2) for seed in samples}
        trimmed = {seed: pool.submit(trim.trimmed_run, header_text, cells, folder / f"seed{seed}", seed, choices[seed].result())
                   for seed in samples}
        found = {seed: (choices[seed].result(), trimmed[seed].result()) for seed in samples}
        a5 = fifth.coefficient(floor.im2, record.pins, record.fundamentals, fifth.OFFSETS, f_out)
        return Trims(f_out, floor, a5, found, shift.result(), shift_floor.result())


def report_worst(found, seed, folder, prefix=""):
    """The sample's trimmed and untrimmed IIP2, and the model's IIP2 there from its one-tone shift."""
    choice, trimmed = found.samples[seed]
    print(f"{prefix}seed = {seed}")
    trim.report_choice(choice, prefix=prefix, weights=False)
    trim.report_trimmed(choice, trimmed, prefix=prefix)
    print(f"{prefix}iip2_untrimmed_dbm = {choice.untrimmed.iip2_dbm:.3f}")
    print(f"{prefix}iip2_trimmed_dbm = {trimmed.iip2_dbm:.3f}")
    print(f"{prefix}full_scale_pct = {100 * abs(choice.code) / sum(corr.BITS):.1f}")
    report(trimmed, prefix=f"{prefix}trimmed_")

    parameters = shift_parameters(found.shift, found.f_out, less=found.shift_floor.b2, a5=found.a5)
    # The chain's own pin phasors place the fifth-order product against the beat as in the chain.
    modelled = model.two_tone(parameters, folder / "model", choice.record.pins)
    print(f"{prefix}shift_uv = {found.shift.shift * 1e6:.4f}")
    print(f"{prefix}shift_no_mismatch_uv = {found.shift_floor.shift * 1e6:.4f}")
    print(f"{prefix}shift_b2_0 = {parameters['b2_0']:.6e}")
    print(f"{prefix}model_a5 = {found.a5:.6e}")
    print(f"{prefix}model_im2_uv = {abs(modelled.im2) * 1e6:.4f}")
    print(f"{prefix}model_iip2_dbm = {modelled.iip2_dbm:.3f}")
    print(f"{prefix}model_error_db = {abs(modelled.iip2_dbm - choice.untrimmed.iip2_dbm):.3f}")


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m tidmix.worst")
    parser.add_argument("--seed", type=int, required=True, help="the sample that the model ranks worst of the 30")
    options = parser.parse_args(argv)
    if options.seed < 1:
        raise ValueError(f"seed {options.seed} is not a sample number")
    text, cells, folder, vdd = setting()
    found = trim_samples(text, cells, folder, vdd, [options.seed], options.seed)
    report_worst(found, options.seed, folder, prefix="worst_")


if __name__ == "__main__":
    command(main, model.ModelError)
