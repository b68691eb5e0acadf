import pytest

from tidmix import chain, corr, offsets


def rows(*totals):
    return [offsets.Row(seed, (lo, 0.0, 0.0, 0.0), switch) for seed, (lo, switch) in enumerate(totals, start=1)]


def test_worst_seed_is_the_largest_skew_in_either_order():
    forward = rows((0.10, 0.02), (-0.30, -0.05), (0.20, 0.01))
    assert chain.worst_seed(forward).seed == 2
    backward = list(reversed(forward))
    assert chain.worst_seed(backward).seed == 2


def test_worst_seed_adds_switch_and_buffer_skew_with_sign():
    # Seed 1 has the larger buffer skew, but its switch skew cancels most of it.
    table = rows((0.30, -0.28), (0.15, 0.10))
    assert chain.worst_seed(table).seed == 2


def test_worst_seed_of_nothing_fails():
    with pytest.raises(ValueError):
        chain.worst_seed([])


def test_trim_bits_are_sign_and_magnitude():
    assert chain.trim_bits(0) == [0, 0, 0, 0, 0, 0]
    assert chain.trim_bits(5) == [1, 0, 1, 0, 0, 0]
    assert chain.trim_bits(-5) == [1, 0, 1, 0, 0, 1]
    assert chain.trim_bits(-31) == [1, 1, 1, 1, 1, 1]
    with pytest.raises(ValueError):
        chain.trim_bits(32)


def weights(step=1e-6, phase=1j):
    measured = {bit: bit * step * phase for bit in corr.BITS}
    measured |= {-bit: -bit * step * phase for bit in corr.BITS}
    return measured


def test_best_code_cancels_a_known_phasor_of_either_sign():
    measured = weights()
    assert corr.best_code(-13e-6j, measured)[0] == 13
    assert corr.best_code(13e-6j, measured)[0] == -13
    code, residual = corr.best_code(-13.4e-6j, measured)
    assert code == 13 and abs(residual) == pytest.approx(0.4e-6)


def test_best_code_follows_the_weights_not_the_bit_order():
    measured = weights()
    measured[16] *= 1.5
    assert corr.best_code(-24e-6j, measured)[0] == 16


def test_prediction_adds_bit_weights_and_additivity_is_measured():
    measured = weights()
    assert corr.predict(-6, measured) == pytest.approx(-6e-6j)
    measured[31], measured[-31] = 31e-6j, -31e-6j * 1.1
    plus, minus = corr.additivity_pct(measured)
    assert plus == pytest.approx(0, abs=1e-9) and minus == pytest.approx(100 * 3.1 / 34.1)


def test_buffer_skew_is_trip_difference_over_the_lo_edge_rate():
    # 5 mV higher trip on the p chain at 1.8 V in 30 ps: switch p loses 83.3 fs per edge
    assert chain.lo_skew(0.905, 0.900, 1.8) == pytest.approx(-83.33e-15, rel=1e-3)
    assert chain.lo_skew(0.900, 0.905, 1.8) == pytest.approx(83.33e-15, rel=1e-3)


def test_switch_skew_is_the_equivalent_gate_offset_over_the_lo_edge_rate():
    # a 1 % split at gm/Id = 10 /V is a 2 mV gate offset, 33.3 fs at 60 mV/ps
    assert chain.switch_skew(0.01, 10.0, 1.8) == pytest.approx(33.33e-15, rel=1e-3)
    assert chain.switch_skew(-0.01, 10.0, 1.8) == pytest.approx(-33.33e-15, rel=1e-3)


def test_stronger_switch_and_earlier_buffer_push_the_same_way():
    assert chain.switch_skew(0.01, 10.0, 1.8) > 0 and chain.lo_skew(0.895, 0.900, 1.8) > 0
