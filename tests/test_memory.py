"""Windows and phase spread of the IM2-against-beat runs."""

import pytest

from tidmix import memory


def test_window_holds_whole_cycles_of_both_tones_and_the_beat():
    assert memory.window_for(20e6) == pytest.approx(50e-9)
    assert memory.window_for(40e6) == pytest.approx(50e-9)
    assert memory.window_for(5e6) == pytest.approx(200e-9)
    assert memory.window_for(1e6) == pytest.approx(1e-6)


def test_phase_spread_wraps_the_short_way_in_either_order():
    assert memory.phase_spread([179.0, -179.0]) == pytest.approx(2.0)
    assert memory.phase_spread([-179.0, 179.0]) == pytest.approx(2.0)
    assert memory.phase_spread([10.0, 25.0, 12.0]) == pytest.approx(15.0)
    assert memory.phase_spread([12.0, 25.0, 10.0]) == pytest.approx(15.0)
