"""Where the droop comes from: the RF tilt of the input and the IF roll-off of the load, from AC runs.

    python3 -m tidmix.split        (as a command bench, or by hand at SIGNOFF_CORNER, default tt)

The RF part is the current into out_p per volt at the pin, with the LO static (lo_p high), over
2.20 to 2.84 GHz. A 0 V source between the switch pair and out_p reads that current, so the deck
carries its own copy of tidmix_top. The IF part is tidmix_load alone with the IF bench load,
driven by equal and opposite currents into out_p and out_n.
"""

import sys

import numpy as np

from . import chain, corr, ngspice
from . import header as headers

BAND = (2.40e9, 2.48e9)
SWEEP = "ac lin 33 2.2g 2.84g"

RF_DECK = """* tidmix droop split, RF side
{header}
.include {cells}
{top}
.include {root}/benches/fixture.inc
.include {root}/benches/lo_static.inc
Vrf rf_source 0 dc 0 ac 1
.control
{sweep}
let pin_gm = mag(v.xtop.vsense#branch/v(rf_in))
let s11 = mag(2*v(rf_in) - 1)
wrdata rf.data pin_gm s11
.endc
.end
"""

LOAD_DROOP = """ac lin 80 1meg 80meg
let z = db(v(if_p) - v(if_n))
let load_droop_db = z[0] - z[79]
print load_droop_db"""


def main():
    header = headers.current()
    folder = chain.run_folder("split")
    cells = chain.netlist()
    top = chain.TOP.read_text()
    if top.count("xsw out_p out_n ") != 1:
        raise ValueError("tidmix_top has no single 'xsw out_p out_n' line to read the switch current at")
    top = top.replace("xsw out_p out_n ", "Vsense sw_p out_p 0\nxsw sw_p out_n ")

    deck = RF_DECK.format(header=header, cells=cells, top=top, root=chain.ROOT, sweep=SWEEP)
    ngspice.run(deck, folder, "rf")
    data = np.loadtxt(folder / "rf.data", ndmin=2)
    frequency, pin_gm, s11 = data[:, 0], data[:, 1], data[:, 3]
    low, high = (np.interp(edge, frequency, pin_gm) for edge in BAND)
    print(f"rf_peak_ghz = {frequency[np.argmax(pin_gm)] / 1e9:.3f}")
    print(f"rf_tilt_db = {20 * np.log10(low / high):.4f}")
    print(f"s11_2g4_db = {20 * np.log10(np.interp(2.4e9, frequency, s11)):.3f}")
    print(f"pin_gm_2g44_ms = {1e3 * np.interp(2.44e9, frequency, pin_gm):.3f}")

    deck = corr.LOAD_DECK.format(title="droop", header=header, cells=cells, p=1, n=-1, analysis=LOAD_DROOP)
    found = ngspice.values(ngspice.run(deck, folder, "load"))
    print(f"load_droop_db = {found['load_droop_db']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, OSError) as error:
        sys.exit(f"error: {type(error).__name__}: {error}")
