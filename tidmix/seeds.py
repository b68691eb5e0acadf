"""Setting of a chain bench, the IIP2 seed from the offset table, the chain's report lines and the command exit."""

import os
import sys
from pathlib import Path

from . import chain
from . import header as headers
from . import ngspice, offsets, spectrum

VDD = {"tt": 1.8, "ss_cold": 1.71, "ff_hot": 1.89}


def setting():
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    vdd = float(os.environ.get("SIGNOFF_VDD", VDD.get(corner, 0)))
    if vdd <= 0:
        raise headers.HeaderError(f"unknown corner {corner!r} and no SIGNOFF_VDD")
    folder = Path(os.environ.get("SIGNOFF_DIR") or chain.ROOT / "build" / "runs" / corner)
    folder.mkdir(parents=True, exist_ok=True)
    return headers.current(), chain.netlist(), folder, vdd


def pick_seed(text, cells, folder, vdd=None):
    """The IIP2 seed from the DC offsets at tt, whatever the bench's corner, so every corner runs one sample."""
    typical = headers.typical_header(text)
    rows = offsets.table(typical, cells, Path(folder) / "offsets", offsets.supply(typical))
    offsets.report(rows)
    return offsets.worst(rows).seed


def seed_for(header_text, cells, folder, vdd, given):
    return given or pick_seed(header_text, cells, folder, vdd)


def report(result, prefix=""):
    print(f"{prefix}iip2_dbm = {result.iip2_dbm:.3f}")
    print(f"{prefix}gain_db = {result.gain_db:.3f}")
    print(f"{prefix}switch_margin_v = {result.switch_margin_v:.4f}")
    print(f"{prefix}gm_margin_v = {result.gm_margin_v:.4f}")
    print(f"{prefix}lo_crossing_v = {result.lo_crossing_v:.4f}")
    print(f"{prefix}supply_ma = {result.supply_ma:.4f}")


def command(main, *failures):
    """Run main on the command line's arguments; a run that fails exits with one error line."""
    try:
        main(sys.argv[1:])
    except (*failures, ngspice.SimulationError, spectrum.RecordError, headers.HeaderError, KeyError, ValueError,
            OSError) as error:
        sys.exit(f"error: {type(error).__name__}: {error}")
