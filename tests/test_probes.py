"""Device probes follow the netlist that a run simulates, schematic or extracted."""

import pytest

from tidmix import chain

SCHEMATIC = """.subckt tidmix_switch out_p out_n gp gn tail vdd vss vb_bleed
xswp0 out_p gp tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xswn0 out_n gn tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
.ends tidmix_switch
"""

# extraction renumbers devices and may write the source first
EXTRACTED = """.subckt tidmix_switch out_p out_n gp gn tail vdd vss vb_bleed
X0 tail vb_bleed vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
X1 tail gn out_n vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
X2 tail gp out_p vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
.ends
"""


def test_schematic_finger_is_found_by_its_terminals():
    assert chain.find_device(SCHEMATIC, "tidmix_switch", "out_p", "gp", "tail") == "xswp0"
    assert chain.find_device(SCHEMATIC, "tidmix_switch", "out_n", "gn", "tail") == "xswn0"


def test_extracted_finger_is_found_with_source_and_drain_swapped():
    assert chain.find_device(EXTRACTED, "tidmix_switch", "out_p", "gp", "tail") == "x2"
    assert chain.find_device(EXTRACTED, "tidmix_switch", "out_n", "gn", "tail") == "x1"


def test_missing_device_or_block_fails():
    with pytest.raises(ValueError):
        chain.find_device(SCHEMATIC, "tidmix_switch", "out_p", "gn", "tail")
    with pytest.raises(ValueError):
        chain.find_device(SCHEMATIC, "tidmix_gm", "tail", "gate", "src")


def test_includes_are_followed(tmp_path):
    (tmp_path / "switch.spice").write_text(SCHEMATIC)
    (tmp_path / "cells.spice").write_text(f".include {tmp_path / 'switch.spice'}\n")
    assert ".subckt tidmix_switch" in chain.expanded(tmp_path / "cells.spice")


def test_lowest_crossing_of_two_ramps():
    import numpy as np
    time = np.linspace(0, 4, 401)
    rising = np.where(time % 2 < 1, time % 2, 2 - time % 2)
    falling = 1 - rising
    # they cross at 0.5 on every edge
    assert chain.lowest_crossing(1.2 * rising, 1.2 * falling) == pytest.approx(0.6, abs=1e-6)
    assert chain.lowest_crossing(1.2 * falling + 0.1, 1.2 * rising) == pytest.approx(0.65, abs=1e-6)


def test_waveforms_that_never_cross_fail():
    import numpy as np
    with pytest.raises(ValueError):
        chain.lowest_crossing(np.ones(10), np.zeros(10))
