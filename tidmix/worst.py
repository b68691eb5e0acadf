"""IIP2 at the model's worst sample: the chain untrimmed and trimmed with the model's code, and the model's error there.

    python3 -m tidmix.worst --seed N
"""

import argparse
from concurrent.futures import ThreadPoolExecutor

from . import chain, corr, fifth, model, onetone, trim
from . import header as headers
from .model_blocks import load_pole, shift_parameters
from .seeds import command, report, setting


def model_error(shift, nominal, f_out, a5, pins, untrimmed, folder):
    """The model's IIP2 at the sample from its one-tone shift less the shift without mismatch."""
    parameters = shift_parameters(shift, f_out, less=nominal.b2, a5=a5)
    # The chain's own pin phasors place the fifth-order product against the beat as in the chain.
    found = model.two_tone(parameters, folder / "model", pins)
    print(f"shift_uv = {shift.shift * 1e6:.4f}")
    print(f"shift_no_mismatch_uv = {nominal.shift * 1e6:.4f}")
    print(f"model_b2_0 = {parameters['b2_0']:.6e}")
    print(f"model_a5 = {a5:.6e}")
    print(f"model_im2_uv = {abs(found.im2) * 1e6:.4f}")
    print(f"model_iip2_dbm = {found.iip2_dbm:.3f}")
    print(f"model_error_db = {abs(found.iip2_dbm - untrimmed.iip2_dbm):.3f}")


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m tidmix.worst")
    parser.add_argument("--seed", type=int, required=True, help="the sample that the model ranks worst of the 30")
    options = parser.parse_args(argv)
    if options.seed < 1:
        raise ValueError(f"seed {options.seed} is not a sample number")
    text, cells, folder, vdd = setting()
    seed = options.seed
    print(f"seed = {seed}")

    f_out = load_pole(headers.plain(text), cells, folder / "load")

    # the runs that need nothing from each other, side by side, one ngspice process each
    with ThreadPoolExecutor(max_workers=4) as pool:
        runs = [pool.submit(trim.no_mismatch, text, cells, folder),
                pool.submit(chain.two_tone, text, cells, folder, seed, 0, name="code0"),
                pool.submit(onetone.run, headers.seeded(text, seed), cells, folder / "one_tone", f"seed {seed}"),
                pool.submit(onetone.run, headers.plain(text), cells, folder / "one_tone_no_mismatch", "no mismatch")]
        (nominal, record), untrimmed, shift, shift_nominal = (run.result() for run in runs)
    a5 = fifth.coefficient(nominal.im2, record.pins, record.fundamentals, fifth.OFFSETS, f_out)

    choice = trim.choose(text, cells, folder, seed, vdd, untrimmed, floor=nominal.im2)
    trim.report_choice(choice)
    trimmed = trim.trimmed_run(text, cells, folder, seed, choice)
    trim.report_trimmed(choice, trimmed)
    print(f"iip2_untrimmed_dbm = {untrimmed.iip2_dbm:.3f}")
    print(f"iip2_trimmed_dbm = {trimmed.iip2_dbm:.3f}")
    print(f"full_scale_pct = {100 * abs(choice.code) / sum(corr.BITS):.1f}")
    report(trimmed, prefix="trimmed_")

    model_error(shift, shift_nominal, f_out, a5, choice.record.pins, untrimmed, folder)


if __name__ == "__main__":
    command(main, model.ModelError)
