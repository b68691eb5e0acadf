"""Command benches of the whole chain: IIP2 at the worst seed, the trim search, the offset table.

    python3 -m tidmix.benches iip2 | iip2_trim | crossing | offsets | same_offsets

Inside a sign-off run the header, netlist, corner and folder come from signoff's environment;
run by hand (make), the header is written for SIGNOFF_CORNER (default tt) and the folder is
build/runs/NAME.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import chain, model, trim
from . import header as headers
from . import ngspice, spectrum

VDD = {"tt": 1.8, "ss_cold": 1.71, "ff_hot": 1.89}


def setting():
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    vdd = float(os.environ.get("SIGNOFF_VDD", VDD.get(corner, 0)))
    if vdd <= 0:
        raise headers.HeaderError(f"unknown corner {corner!r} and no SIGNOFF_VDD")
    folder = Path(os.environ.get("SIGNOFF_DIR") or chain.ROOT / "build" / "runs" / corner)
    folder.mkdir(parents=True, exist_ok=True)
    return headers.current(), chain.netlist(), folder, vdd


def pick_seed(text, cells, folder, vdd):
    table = chain.offset_table(text, cells, folder / "offsets", vdd)
    for row in table:
        print(f"offsets seed {row.seed:2d}: lo {row.lo_skew_ps:+.4f} ps, switch {row.switch_skew_ps:+.4f} ps, total {row.total_ps:+.4f} ps")
    worst = chain.worst_seed(table)
    print(f"seed = {worst.seed}")
    print(f"lo_skew_ps = {worst.lo_skew_ps:.5f}")
    print(f"switch_skew_ps = {worst.switch_skew_ps:.5f}")
    return worst.seed


def report(result, prefix=""):
    print(f"{prefix}iip2_dbm = {result.iip2_dbm:.3f}")
    print(f"{prefix}gain_db = {result.gain_db:.3f}")
    print(f"{prefix}switch_margin_v = {result.switch_margin_v:.4f}")
    print(f"{prefix}gm_margin_v = {result.gm_margin_v:.4f}")
    print(f"{prefix}lo_crossing_v = {result.lo_crossing_v:.4f}")
    print(f"{prefix}supply_ma = {result.supply_ma:.4f}")


def iip2():
    text, cells, folder, vdd = setting()
    seed = pick_seed(text, cells, folder, vdd)
    report(chain.two_tone(text, cells, folder, seed, 0))


def iip2_trim():
    text, cells, folder, vdd = setting()
    seed = pick_seed(text, cells, folder, vdd)
    choice = trim.choose(text, cells, folder, seed, vdd)
    trim.report_choice(choice)
    trimmed = trim.trimmed_run(text, cells, folder, seed, choice)
    trim.report_trimmed(choice, trimmed)
    report(trimmed)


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


def offsets():
    text, cells, folder, vdd = setting()
    pick_seed(text, cells, folder, vdd)


def same_offsets(seed=7):
    """The mismatch draw at one seed is the same whether the deck's sources are set for DC or two-tone."""
    text, cells, folder, vdd = setting()
    probes = list(chain.probes(cells).values())
    analysis = ".control\nop\n" + "\n".join(f"print {probe}[delvto]" for probe in probes) + "\n.endc"
    seeded = headers.seeded(text, seed)
    found = []
    for name, sources in (("dc", chain.ramp_sources()), ("two_tone", chain.two_tone_sources(-25.0, 0))):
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
    commands = {"iip2": iip2, "iip2_trim": iip2_trim, "crossing": crossing, "offsets": offsets,
                "same_offsets": same_offsets}
    if len(argv) != 2 or argv[1] not in commands:
        sys.exit(f"usage: python3 -m tidmix.benches {'|'.join(commands)}")
    try:
        commands[argv[1]]()
    except (ngspice.SimulationError, spectrum.RecordError, headers.HeaderError, model.ModelError, KeyError, ValueError) as error:
        sys.exit(f"error: {type(error).__name__}: {error}")


if __name__ == "__main__":
    main(sys.argv)
