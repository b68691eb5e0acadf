import numpy as np
import pytest

from tidmix import chain, offsets

# 50 mV/ps on both edges, 40 fs of high time per mV of trip
WEIGHTS = [2 / 50e9] * 4
LEVEL = [0.0] * 4


def raised(stage, by=1e-3):
    return [by if index == stage - 1 else 0.0 for index in range(4)]


def test_a_raised_trip_on_the_last_stage_lengthens_switch_p_on_time():
    # the last stage's output is gp itself: 1 mV higher keeps it high 40 fs longer, 20 fs an edge
    parts = offsets.stage_skews(raised(4), LEVEL, WEIGHTS, WEIGHTS)
    assert parts == pytest.approx((0, 0, 0, 20e-15))


def test_stages_three_and_four_push_opposite_ways():
    third = sum(offsets.stage_skews(raised(3), LEVEL, WEIGHTS, WEIGHTS))
    fourth = sum(offsets.stage_skews(raised(4), LEVEL, WEIGHTS, WEIGHTS))
    assert third == pytest.approx(-20e-15) and fourth == pytest.approx(20e-15)


def test_the_n_chain_counts_against_switch_p():
    assert sum(offsets.stage_skews(LEVEL, raised(4), WEIGHTS, WEIGHTS)) == pytest.approx(-20e-15)


def test_first_stage_agrees_with_the_ramp_tables_convention():
    # at the bench LO's edge rate on both edges the first stage is chain.lo_skew
    rate = 1.8 / chain.EDGE
    weights = [2 / rate] * 4
    parts = offsets.stage_skews(raised(1, 0.005), LEVEL, weights, weights)
    assert sum(parts) == pytest.approx(chain.lo_skew(0.905, 0.900, 1.8))


# pick
def rows(*totals):
    return [offsets.Row(seed, (total, 0.0, 0.0, 0.0), 0.0) for seed, total in enumerate(totals, start=1)]


def test_worst_is_the_largest_skew_in_either_order():
    table = rows(0.2, -0.6, 0.5)
    assert offsets.worst(table).seed == 2
    assert offsets.worst(list(reversed(table))).seed == 2


def test_worst_takes_the_lower_seed_on_a_tie():
    table = rows(0.1, 0.4, -0.4)
    assert offsets.worst(table).seed == 2
    assert offsets.worst(list(reversed(table))).seed == 2


def test_row_adds_every_stage_and_the_switch():
    row = offsets.Row(3, (0.1, -0.2, 0.3, 0.05), -0.01)
    assert row.lo_ps == pytest.approx(0.25) and row.total_ps == pytest.approx(0.24)


# logs
LOG = "trip_p1             =  8.494588e-01\nswitch_gm = 1.2e-03\n"


def test_measured_reads_the_named_values():
    assert offsets.measured(LOG, ["trip_p1", "switch_gm"]) == {"trip_p1": 0.8494588, "switch_gm": 1.2e-3}


def test_a_missing_measure_fails():
    with pytest.raises(offsets.OffsetError, match="trip_n4"):
        offsets.measured(LOG, ["trip_p1", "trip_n4"])


def test_a_garbled_measure_fails():
    with pytest.raises(offsets.OffsetError, match="trip_p1"):
        offsets.measured("trip_p1 = 8.49x588e-01\n", ["trip_p1"])


# slews
def test_edge_slews_of_a_trapezoid():
    time = np.arange(0, 400e-12, 1e-12)
    wave = np.interp(time, [0, 100e-12, 130e-12, 250e-12, 310e-12], [0, 0, 1.8, 1.8, 0])
    rise, fall = offsets.edge_slews(time, wave, 0.85)
    assert rise == pytest.approx(60e9) and fall == pytest.approx(30e9)


def test_edge_slews_need_both_edges():
    time = np.arange(0, 100e-12, 1e-12)
    with pytest.raises(offsets.OffsetError):
        offsets.edge_slews(time, time * 1e10, 0.5)


# rank correlation
def test_rank_correlation_of_a_known_case():
    # one swapped pair in five: 1 - 6 * 2 / (5 * 24)
    assert offsets.rank_correlation([1, 2, 3, 4, 5], [10, 30, 20, 40, 50]) == pytest.approx(0.9)
    assert offsets.rank_correlation([1, 2, 3], [3, 2, 1]) == pytest.approx(-1)


def test_rank_correlation_refuses_short_or_unequal_sequences():
    with pytest.raises(ValueError):
        offsets.rank_correlation([1, 2, 3], [1, 2])
    with pytest.raises(ValueError):
        offsets.rank_correlation([1, 2], [2, 1])


# sweep script
def test_trip_sweeps_place_each_window_on_the_stage_input():
    centers = {(name, stage): 0.85 for name in offsets.CHAINS for stage in range(1, 5)}
    text = offsets.sweep_analysis(centers, 0.04, 5, 1.8, "@m.xtop.xsw.x1.msky130_fd_pr__nfet_01v8",
                                  {"xtop.xbias.pbias": 0.5})
    assert text.count("\ndc Vlop") == 8
    for name in offsets.CHAINS:
        for stage in range(1, 5):
            assert f"meas dc trip_{name}{stage} find" in text
    # the second stage's input falls as the LO input rises, so its window starts at the high end
    assert "meas dc from_p2 find v(lo_p) when v(xtop.xlobuf.p1)=0.890000" in text
    assert "meas dc from_p3 find v(lo_p) when v(xtop.xlobuf.p2)=0.810000" in text
