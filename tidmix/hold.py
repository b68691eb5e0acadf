"""The code that the model chooses at tt, held at the slow and fast corners.

    python3 -m tidmix.hold
"""

import argparse

from . import chain, model, seeds, trim
from . import header as headers


def hold():
    text, cells, folder, vdd = seeds.setting()
    typical = headers.typical_header(text)
    typical_vdd = headers.CORNERS["tt"][1]
    typical_folder = folder / "typical"
    seed = seeds.pick_seed(typical, cells, typical_folder, typical_vdd)
    nominal, _ = trim.no_mismatch(typical, cells, typical_folder)
    choice = trim.choose(typical, cells, typical_folder, seed, typical_vdd, floor=nominal.im2)
    trim.report_choice(choice, prefix="typical_")
    result = chain.two_tone(text, cells, folder, seed, choice.code, name="held")
    seeds.report(result)


def main(argv):
    argparse.ArgumentParser(prog="python3 -m tidmix.hold").parse_args(argv)
    hold()


if __name__ == "__main__":
    seeds.command(main, model.ModelError)
