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
