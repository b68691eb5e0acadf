"""Command benches of the whole chain: IIP2 at the IIP2 seed, the trim search, the crossings and the same-sample check.

    python3 -m tidmix.benches iip2 | iip2_trim | crossing | same_offsets

Inside a sign-off run the header, netlist, corner and folder come from signoff's environment;
run by hand (make), the header is written for SIGNOFF_CORNER (default tt) and the folder is
build/runs/NAME.
"""

import sys

import numpy as np

from . import chain, model, trim, worst
from . import header as headers
from . import ngspice, offsets, spectrum
from .seeds import pick_seed, report, setting


def iip2():
    text, cells, folder, vdd = setting()
    seed = pick_seed(text, cells, folder, vdd)
    report(chain.two_tone(text, cells, folder, seed, 0))


def iip2_trim(worst_seed):
    """The IIP2 seed trimmed with the model's code, and beside it the sample that the model ranks worst."""
    text, cells, folder, vdd = setting()
    seed = pick_seed(text, cells, folder, vdd)
    found = worst.trim_samples(text, cells, folder, vdd, sorted({seed, worst_seed}), worst_seed)
    choice, trimmed = found.samples[seed]
    trim.report_choice(choice)
    trim.report_trimmed(choice, trimmed)
    report(trimmed)
    worst.report_worst(found, worst_seed, folder, prefix="worst_")


def crossing():
    """The chain at -50 dBm per tone, no mismatch, at code 0 and at full scale of either sign."""
    text, cells, folder, vdd = setting()
    for code in (0, 31, -31):
        result = chain.two_tone(text, cells, folder, 0, code, tone_dbm=-50.0, name=f"code{code:+d}")
        name = f"code{'_plus' if code > 0 else '_minus' if code < 0 else ''}{abs(code)}_"
        print(f"{name}gain_db = {result.gain_db:.3f}")
        print(f"{name}power_mw = {result.supply_ma * vdd:.3f}")
        print(f"{name}lo_crossing_v = {result.lo_crossing_v:.4f}")
        print(f"{name}switch_margin_v = {result.switch_margin_v:.4f}")
        print(f"{name}gm_margin_v = {result.gm_margin_v:.4f}")


def same_offsets(seed=7):
    """The mismatch draw at one seed is the same whether the deck's sources are set for DC or two-tone."""
    text, cells, folder, vdd = setting()
    probes = list(chain.probes(cells).values())
    analysis = ".control\nop\n" + "\n".join(f"print {probe}[delvto]" for probe in probes) + "\n.endc"
    seeded = headers.seeded(text, seed)
    found = []
    for name, sources in (("dc", offsets.dc_sources()), ("two_tone", chain.two_tone_sources(-25.0, 0))):
        deck = chain.chain_deck(seeded, cells, sources, analysis, f"draws with {name} sources, seed {seed}")
        log = ngspice.run(deck, folder / "same_offsets", name)
        found.append([ngspice.values(log)[f"{probe}[delvto]".lower()] for probe in probes])
    for probe, dc, two in zip(probes, *found):
        print(f"{probe}: delvto {dc * 1e3:+.4f} mV (DC sources), {two * 1e3:+.4f} mV (two-tone sources)")
    same = np.allclose(found[0], found[1], rtol=0, atol=1e-9)
    print(f"same_draws = {int(same)}")
    if not same:
        sys.exit("error: the two decks drew different samples at the same seed")


def main(argv):
    commands = {"iip2": iip2, "crossing": crossing, "same_offsets": same_offsets}
    try:
        if len(argv) == 4 and argv[1] == "iip2_trim" and argv[2] == "--worst" and argv[3].isdigit() and int(argv[3]) > 0:
            iip2_trim(int(argv[3]))
        elif len(argv) == 2 and argv[1] in commands:
            commands[argv[1]]()
        else:
            sys.exit("usage: python3 -m tidmix.benches iip2 | iip2_trim --worst SEED | crossing | same_offsets")
    except (ngspice.SimulationError, spectrum.RecordError, headers.HeaderError, model.ModelError, KeyError, ValueError) as error:
        sys.exit(f"error: {type(error).__name__}: {error}")


if __name__ == "__main__":
    main(sys.argv)
