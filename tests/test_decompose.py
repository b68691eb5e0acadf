import pytest

from tidmix import decompose

NETLIST = """* cells
.subckt tidmix_lobuf vdd vss lo_p lo_n gp gn
X0 n1 lo_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends
.subckt tidmix_switch out_p out_n gp gn tail vdd vss vb_bleed
X0 out_p gp tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
.ends
"""


def test_mismatch_off_inside_one_block_only():
    text = decompose.block_off(NETLIST, "tidmix_lobuf")
    lines = text.splitlines()
    assert lines[lines.index(".subckt tidmix_lobuf vdd vss lo_p lo_n gp gn") + 1] == ".param MC_MM_SWITCH=0"
    assert text.count("MC_MM_SWITCH") == 1
    assert text.replace(".param MC_MM_SWITCH=0\n", "") == NETLIST


def test_mismatch_off_needs_exactly_one_block():
    with pytest.raises(ValueError):
        decompose.block_off(NETLIST, "tidmix_load")
    with pytest.raises(ValueError):
        decompose.block_off(NETLIST + NETLIST, "tidmix_switch")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_sample_is_the_lowest_in_either_order(order):
    rows = [{"seed": 3, "iip2_dbm": 42.5}, {"seed": 1, "iip2_dbm": 34.3}, {"seed": 7, "iip2_dbm": 43.0}][::order]
    assert decompose.worst_of(rows, "iip2_dbm")["seed"] == 1


def test_worst_sample_tie_takes_the_lower_seed():
    rows = [{"seed": 5, "iip2_dbm": 40.0}, {"seed": 2, "iip2_dbm": 40.0}]
    assert decompose.worst_of(rows, "iip2_dbm")["seed"] == 2
    with pytest.raises(ValueError):
        decompose.worst_of([], "iip2_dbm")


def test_lobuf_scaled_in_the_named_stages_only():
    text = decompose.scaled_lobuf(2, (3, 4))
    assert "xp3n p3 p2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58" in text
    assert "xn4p gn n3 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15" in text
    assert "xp1n p1 lo_p vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16" in text
    assert text.count("\nx") == decompose.scaled_lobuf(1, ()).count("\nx") == 16


def test_seed_range():
    assert list(decompose.seed_range("1-8")) == list(range(1, 9))
    assert list(decompose.seed_range("4")) == [4]
    for text in ("0-3", "5-2"):
        with pytest.raises(ValueError):
            decompose.seed_range(text)
