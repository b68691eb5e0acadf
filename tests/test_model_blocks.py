import math

import numpy as np
import pytest

from tidmix import chain, model, model_blocks, onetone, spectrum


def test_load_pole_from_its_droop():
    assert model_blocks.pole_from_log("load_ratio = 1.01\n", 80e6) == pytest.approx(80e6 / math.sqrt(1.01**2 - 1))


@pytest.mark.parametrize("log", ["", "load_ratio = 0.99\n", "load_ratio = nan\n", "ratio = 1.01\n"])
def test_load_pole_without_a_roll_off_fails(log):
    with pytest.raises(model.ModelError):
        model_blocks.pole_from_log(log, 80e6)


def test_compression_amplitude():
    assert model_blocks.compression_amplitude(5.0, 4.95, 0.05) == pytest.approx(0.5)
    for large in (5.0, 5.1, float("nan")):
        with pytest.raises(model.ModelError):
            model_blocks.compression_amplitude(5.0, large, 0.05)


def test_sample_parameters_from_a_shift():
    shift = onetone.Shift(lo_mean=4.9e-3, tone_mean=4.98e-3, pin=0.0194j, output=0.1, supply_ma=4.8)
    found = model_blocks.shift_parameters(shift, 500e6, less=0.002, a5=3e3)
    assert found["b2_0"] == pytest.approx(80e-6 / 0.0194**2 - 0.002)
    assert found["gain"] == pytest.approx(0.1 / 0.0194 / abs(model.pole(60e6, 500e6)))
    assert found["a5"] == 3e3 and found["f_out"] == 500e6
    lower, upper = model_blocks.pair_pins(shift)
    assert abs(lower) ** 2 + abs(upper) ** 2 == pytest.approx(0.0194**2)
    assert 2 * abs(lower) * abs(upper) == pytest.approx(0.0194**2)


def synthetic_core(gain=5.0, compression=0.98, stop=58.5e-9):
    step = chain.STEP
    time = np.arange(0, stop + step / 2, step / 1.3)
    tone = chain.LO + model_blocks.GAIN_IF
    small, large = (2 * chain.available_amplitude(level) * 0.4 for level in (model_blocks.SMALL_DBM, model_blocks.LARGE_DBM))
    start = model_blocks.LARGE_START
    level = np.where(time < start, small, small + large)
    pin = level * np.cos(2 * np.pi * tone * time)
    squeeze = np.where(time < start, 1.0, compression)
    wanted = gain * squeeze * level * np.cos(2 * np.pi * model_blocks.GAIN_IF * time)
    common = 1.6
    out_p = common + wanted / 2
    out_n = common - wanted / 2
    return time, out_p, out_n, pin, (small + large)


def test_core_figures_from_a_known_record():
    time, out_p, out_n, pin, amplitude = synthetic_core()
    found = model_blocks.core_figures(time, out_p, out_n, pin, {"tail": np.full_like(time, 0.8)})
    assert found.gain == pytest.approx(5.0, rel=1e-4)
    assert found.a_c == pytest.approx(amplitude / math.sqrt(0.02), rel=1e-3)
    assert found.levels["tail"] == pytest.approx(0.8)


def test_core_figures_refuse_a_short_record():
    time, out_p, out_n, pin, _ = synthetic_core(stop=50e-9)
    with pytest.raises(spectrum.RecordError):
        model_blocks.core_figures(time, out_p, out_n, pin, {})
