"""Benches of the baseband model: IIP2 of one mismatch sample, gain against the transistors, the samples' summary.

    python3 -m tidmix.model_bench model | model_gain | summary FOLDER
"""

import math
import os
import re
import sys
from pathlib import Path

from . import chain, ngspice, onetone, spectrum
from . import header as headers
from .model import ModelError, pole, two_tone
from .model_blocks import (GAIN_IF, GAIN_IFS, SMALL_DBM, core, gain_error, load_pole, pair_pins, shift_parameters,
                           transistor_gain)


def setting():
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    folder = Path(os.environ.get("SIGNOFF_DIR") or chain.ROOT / "build" / "model" / "runs" / corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return headers.current(), chain.netlist(), folder


def sample_seed():
    text = os.environ.get("SIGNOFF_SEED", "")
    if not text.strip().isdigit():
        raise headers.HeaderError(f"the model bench draws one mismatch sample and needs SIGNOFF_SEED, got {text!r}")
    return int(text)


def model():
    text, cells, folder = setting()
    seed = sample_seed()
    seeded = headers.sampled(text, seed, from_signoff=bool(os.environ.get("SIGNOFF_HEADER")))

    # The run without mismatch and a5 are left out here, since thirty samples cannot each repeat them:
    # the shift without mismatch is under 1 uV, and the fifth-order floor sits near +61 dBm.
    f_out = load_pole(headers.plain(text), cells, folder)
    shift = onetone.run(seeded, cells, folder / "one_tone", f"seed {seed}")
    parameters = shift_parameters(shift, f_out)
    result = two_tone(parameters, folder, pair_pins(shift))

    print(f"seed = {seed}")
    print(f"gain_v_per_v = {parameters['gain']:.5f}")
    print(f"gain_60mhz_db = {spectrum.db(shift.gain):.4f}")
    print(f"f_out_mhz = {f_out / 1e6:.2f}")
    print(f"pin_mv = {abs(shift.pin) * 1e3:.4f}")
    print(f"pin_lower_mv = {abs(pair_pins(shift)[0]) * 1e3:.4f}")
    print(f"pin_upper_mv = {abs(pair_pins(shift)[1]) * 1e3:.4f}")
    print(f"lo_mean_uv = {shift.lo_mean * 1e6:.4f}")
    print(f"shift_uv = {shift.shift * 1e6:.4f}")
    print(f"b2_0 = {parameters['b2_0']:.6e}")
    print(f"im2_uv = {abs(result.im2) * 1e6:.4f}")
    print(f"iip2_untrimmed_dbm = {result.iip2_dbm:.3f}")


def model_gain():
    text, cells, folder = setting()
    base = headers.plain(text)

    f_out = load_pole(base, cells, folder)
    conversion = core(base, cells, folder)
    transistor_db, pins = transistor_gain(base, cells, folder)

    # b2 plays no part in the gain at -50 dBm per tone, and the no-mismatch core has no split to give it.
    parameters = {"gain": conversion.gain / abs(pole(GAIN_IF, f_out)), "a_c": conversion.a_c, "b2_0": 0.0, "f_out": f_out}
    result = two_tone(parameters, folder, pins, tone_dbm=SMALL_DBM, name="model_gain")
    model_db = [spectrum.db(out / rf) for out, rf in zip(result.fundamentals, pins)]

    print(f"gain_v_per_v = {parameters['gain']:.5f}")
    print(f"a_c_mv = {conversion.a_c * 1e3:.3f}")
    print(f"f_out_mhz = {f_out / 1e6:.2f}")
    for frequency, model_value, transistor_value in zip(GAIN_IFS, model_db, transistor_db):
        print(f"model_gain_{frequency / 1e6:.0f}mhz_db = {model_value:.4f}")
        print(f"transistor_gain_{frequency / 1e6:.0f}mhz_db = {transistor_value:.4f}")
    print(f"gain_error_db = {gain_error(model_db, transistor_db):.4f}")


# the 30 samples of a sign-off run

FIGURE = re.compile(r"^iip2_untrimmed_dbm\s*=\s*(\S+)\s*$", re.M)


def sample_figure(log_text):
    found = FIGURE.findall(log_text)
    if len(found) != 1:
        raise ModelError(f"log has {len(found)} iip2_untrimmed_dbm lines, expected 1")
    value = float(found[0])
    if not math.isfinite(value):
        raise ModelError(f"iip2_untrimmed_dbm = {found[0]}")
    return value


def worst_sample(figures):
    """The sample with the lowest IIP2, the lower seed on a tie."""
    if not figures:
        raise ModelError("no samples")
    return min(figures.items(), key=lambda item: (item[1], item[0]))


def sample_figures(folder, corner="tt", samples=30):
    """The model's IIP2 of each sample of one run of the bench model, from its logs."""
    figures = {}
    for seed in range(1, samples + 1):
        path = Path(folder) / f"{corner}_sample_{seed}" / "command.log"
        if not path.is_file():
            raise ModelError(f"no log for sample {seed} at {path}")
        figures[seed] = sample_figure(path.read_text(errors="replace"))
    return figures


def summary(folder, corner="tt"):
    """Table of the model's IIP2 over the samples of one run of the bench model."""
    figures = sample_figures(folder, corner)
    for seed, value in figures.items():
        print(f"sample {seed:2d}: iip2_untrimmed_dbm {value:8.3f}")
    seed, value = worst_sample(figures)
    print(f"worst_seed = {seed}")
    print(f"worst_iip2_untrimmed_dbm = {value:.3f}")


SEED = re.compile(r"^worst_seed\s*=\s*(\d+)\s*$", re.M)


def check(run):
    """The trim bench of a sign-off run took as its worst sample the one that the model bench of the same run ranks worst."""
    figures = sample_figures(Path(run) / "spec" / "model")
    seed, value = worst_sample(figures)
    path = Path(run) / "spec" / "iip2_trim" / "tt" / "command.log"
    if not path.is_file():
        raise ModelError(f"no log of the bench iip2_trim at {path}")
    used = SEED.findall(path.read_text(errors="replace"))
    if len(used) != 1:
        raise ModelError(f"{path} names {len(used)} seeds, expected 1")
    print(f"model_worst_seed = {seed} ({value:+.3f} dBm)")
    print(f"trim_bench_worst_seed = {used[0]}")
    if int(used[0]) != seed:
        raise ModelError(f"the bench iip2_trim took seed {used[0]} as the worst, but the model ranks seed {seed} worst: "
                         f"set --worst {seed} in signoff/tidmix.toml and --seed {seed} in curves/tidmix_curves.toml")


def main(argv):
    commands = {"model": model, "model_gain": model_gain}
    try:
        if len(argv) in (3, 4) and argv[1] == "summary":
            summary(*argv[2:])
        elif len(argv) == 3 and argv[1] == "check":
            check(argv[2])
        elif len(argv) == 2 and argv[1] in commands:
            commands[argv[1]]()
        else:
            sys.exit("usage: python3 -m tidmix.model_bench model | model_gain | summary FOLDER [CORNER] | check RUN")
    except (ModelError, ngspice.SimulationError, spectrum.RecordError, headers.HeaderError, KeyError, ValueError,
            OSError) as error:
        sys.exit(f"error: {type(error).__name__}: {error}")


if __name__ == "__main__":
    main(sys.argv)
