import math
import subprocess

import numpy as np
import pytest

from tidmix import chain, model, spectrum
from tidmix import header as headers

PARAMETERS = {"gain": 5.0, "a_c": 0.25, "b2_0": 3e-3, "f_out": 460e6}
AMPLITUDE = chain.available_amplitude(-25.0)
PINS = (AMPLITUDE * (1 + 0j), AMPLITUDE * 0.9j)


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    target = tmp_path_factory.mktemp("osdi") / "tidmix_model.osdi"
    done = subprocess.run(["openvaf", str(model.SOURCE), "-o", str(target)], capture_output=True, text=True)
    assert done.returncode == 0 and target.is_file(), done.stdout + done.stderr
    return target


def low_pass(frequency, f_out=PARAMETERS["f_out"]):
    return abs(model.pole(frequency, f_out))


def expected_iip2(parameters, pins, tone_dbm=-25.0):
    """IIP2 worked out by hand from the model's equation for two tones at 60 and 80 MHz."""
    first, second = (abs(pin) for pin in pins)
    squeeze = parameters["a_c"] ** 2
    wanted_first = parameters["gain"] * first * (1 - (first**2 + 2 * second**2) / squeeze) * low_pass(60e6)
    wanted_second = parameters["gain"] * second * (1 - (second**2 + 2 * first**2) / squeeze) * low_pass(80e6)
    im2 = 2 * parameters["b2_0"] * first * second * low_pass(20e6)
    return tone_dbm + (spectrum.db(wanted_first) + spectrum.db(wanted_second)) / 2 - spectrum.db(im2)


# compiled model

def test_iip2_of_known_b2(compiled, tmp_path):
    result = model.two_tone(PARAMETERS, tmp_path, PINS, model=compiled)
    assert result.iip2_dbm == pytest.approx(expected_iip2(PARAMETERS, PINS), abs=0.1)


def test_b2_is_per_envelope_square(compiled, tmp_path):
    # a real square a2 v^2 puts a2 A1 A2 on the beat, so b2 = a2 / 2 must give the same IM2
    a2 = 8e-3
    result = model.two_tone({**PARAMETERS, "b2_0": a2 / 2}, tmp_path, PINS, model=compiled)
    assert abs(result.im2) == pytest.approx(a2 * abs(PINS[0]) * abs(PINS[1]) * low_pass(20e6), rel=1e-3)


def test_sign_of_b2_reaches_the_im2(compiled, tmp_path):
    pins = (AMPLITUDE + 0j, AMPLITUDE + 0j)
    plus = model.two_tone(PARAMETERS, tmp_path, pins, model=compiled, name="plus").im2
    minus = model.two_tone({**PARAMETERS, "b2_0": -PARAMETERS["b2_0"]}, tmp_path, pins, model=compiled, name="minus").im2
    assert abs(plus + minus) < 1e-3 * abs(plus)
    assert abs(plus - minus) == pytest.approx(2 * abs(plus), rel=1e-3)


def test_tones_in_either_order_agree(compiled, tmp_path):
    forward = model.two_tone(PARAMETERS, tmp_path, PINS, model=compiled, name="forward")
    backward = model.two_tone(PARAMETERS, tmp_path, PINS[::-1], tones=chain.TONES[::-1], model=compiled, name="backward")
    assert backward.iip2_dbm == pytest.approx(forward.iip2_dbm, abs=0.01)


def test_compression_at_known_level(compiled, tmp_path):
    level = PARAMETERS["a_c"] / 4
    time, output, _, _ = model.run(PARAMETERS, model.stimulus([level], [60e6]), tmp_path, 150e-9, model=compiled)
    wanted = spectrum.phasors(time, output, 100e-9, 50e-9, [60e6], model.MODEL_STEP)[0]
    drop = abs(wanted) / (PARAMETERS["gain"] * level * low_pass(60e6))
    assert drop == pytest.approx(1 - 1 / 16, rel=1e-4)


def test_tone_below_the_lo_turns_the_other_way(compiled, tmp_path):
    phasor = 0.01 * np.exp(0.7j)
    lines = model.stimulus([phasor], [-30e6])
    time, _, xi, xq = model.run(PARAMETERS, lines, tmp_path, 100e-9, model=compiled)
    x = xi + 1j * xq
    assert np.allclose(x, phasor * np.exp(-2j * np.pi * 30e6 * time), atol=1e-7)


def test_code_adds_its_bits_on_its_own_side(compiled, tmp_path):
    weights = {f"t_p{bit}": 1e-3 * (1 + index) for index, bit in enumerate(model.corr.BITS)}
    weights.update({f"t_n{bit}": -1e-4 * (3 + 2 * index) for index, bit in enumerate(model.corr.BITS)})
    level = 0.1
    base = {**PARAMETERS, "gain": 0.0, "b2_0": 2e-4, **weights}
    for code in [0, 1, 2, 4, 8, 16, -1, -2, -4, -8, -16, 5, -5, 31, -31, 22, -11]:
        side = "p" if code > 0 else "n"
        added = sum(weights[f"t_{side}{bit}"] for bit in model.corr.BITS if abs(code) & bit)
        time, output, _, _ = model.run({**base, "code": code}, model.stimulus([level], [0.0]), tmp_path, 20e-9,
                                       model=compiled, name=f"code{code + 31}")
        assert output[-1] == pytest.approx((base["b2_0"] + added) * level**2, rel=1e-6, abs=1e-12), code


def test_trim_reaches_the_im2(compiled, tmp_path):
    parameters = {**PARAMETERS, "code": -5, "t_n1": 1e-3, "t_n4": -5e-3, "t_p1": 7e-3, "t_p4": 9e-3}
    result = model.two_tone(parameters, tmp_path, PINS, model=compiled)
    expected = {**parameters, "b2_0": PARAMETERS["b2_0"] + 1e-3 - 5e-3}
    assert result.iip2_dbm == pytest.approx(expected_iip2(expected, PINS), abs=0.1)


def test_truncated_or_garbled_record_fails(compiled, tmp_path):
    model.two_tone(PARAMETERS, tmp_path, PINS, model=compiled, name="good")
    rows = (tmp_path / "good.data").read_text().splitlines()
    offsets = [tone - chain.LO for tone in chain.TONES]

    (tmp_path / "short.data").write_text("\n".join(rows[: len(rows) // 2]) + "\n")
    time, output, _, _ = model.read_record(tmp_path / "short.data")
    with pytest.raises(spectrum.RecordError):
        model.two_tone_figures(time, output, offsets)

    rows[len(rows) // 2] = rows[len(rows) // 2].replace("e", "x", 1)
    (tmp_path / "garbled.data").write_text("\n".join(rows) + "\n")
    with pytest.raises(spectrum.RecordError):
        model.read_record(tmp_path / "garbled.data")


def test_missing_compiled_model_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.osdi(tmp_path / "none.osdi")


@pytest.mark.parametrize("change", [{"gain": None}, {"code": 32}, {"code": 2.5}, {"a_c": 0.0}, {"b2_1": 1.0},
                                    {"f_out": float("nan")}])
def test_bad_parameters_fail(change):
    parameters = {**PARAMETERS, **change}
    parameters = {key: value for key, value in parameters.items() if value is not None}
    with pytest.raises(model.ModelError):
        model.model_card("tidmix", parameters)


# parameter runs

def test_load_pole_from_its_droop():
    assert model.pole_from_log("load_ratio = 1.01\n", 80e6) == pytest.approx(80e6 / math.sqrt(1.01**2 - 1))


@pytest.mark.parametrize("log", ["", "load_ratio = 0.99\n", "load_ratio = nan\n", "ratio = 1.01\n"])
def test_load_pole_without_a_roll_off_fails(log):
    with pytest.raises(model.ModelError):
        model.pole_from_log(log, 80e6)


def test_compression_amplitude():
    assert model.compression_amplitude(5.0, 4.95, 0.05) == pytest.approx(0.5)
    for large in (5.0, 5.1, float("nan")):
        with pytest.raises(model.ModelError):
            model.compression_amplitude(5.0, large, 0.05)


def test_drain_square_law_gives_half_its_coefficient():
    time = np.arange(0, model.BLOCK_SETTLE + chain.WINDOW + 1e-12, model.BLOCK_STEP / 2)
    first, second, a2 = 0.014, 0.012, 0.09
    pin = first * np.cos(2 * np.pi * chain.TONES[0] * time) + second * np.cos(2 * np.pi * chain.TONES[1] * time + 0.4)
    held = -(0.003 + a2 * pin**2)
    found = model.transconductor_figures(time, held, pin, 2 * pin)
    assert found.g2.real == pytest.approx(a2 / 2, rel=1e-3)
    assert abs(found.g2.imag) < 1e-3 * abs(found.g2)
    assert abs(found.pins[0]) == pytest.approx(first, rel=1e-4)


def test_b2_takes_the_drain_current_out_of_the_tail():
    assert model.b2_from(0.04, 0.2) == pytest.approx(-0.008)
    assert model.real_axis(complex(-2.0, 0.1))[0] == pytest.approx(-abs(complex(-2.0, 0.1)))
    assert model.real_axis(complex(-2.0, 0.1))[1] == pytest.approx(math.degrees(math.atan2(-0.1, 2.0)))


def synthetic_core(gain=5.0, compression=0.98, z_split=0.135, stop=58.5e-9):
    step = chain.STEP
    time = np.arange(0, stop + step / 2, step / 1.3)
    tone = chain.LO + model.GAIN_IF
    small, large = (2 * chain.available_amplitude(level) * 0.4 for level in (model.SMALL_DBM, model.LARGE_DBM))
    start = model.LARGE_START
    level = np.where(time < start, small, small + large)
    pin = level * np.cos(2 * np.pi * tone * time)
    squeeze = np.where(time < start, 1.0, compression)
    wanted = gain * squeeze * level * np.cos(2 * np.pi * model.GAIN_IF * time)
    injected = model.INJECTED * np.sin(2 * np.pi * model.SPLIT_IF * time)
    common = 1.6 - 110 * injected
    out_p = common + wanted / 2 + z_split * injected / 2
    out_n = common - wanted / 2 - z_split * injected / 2
    return time, out_p, out_n, pin, (small + large)


def test_core_figures_from_a_known_record():
    time, out_p, out_n, pin, amplitude = synthetic_core()
    found = model.core_figures(time, out_p, out_n, pin, {"tail": np.full_like(time, 0.8)})
    assert found.gain == pytest.approx(5.0, rel=1e-4)
    assert found.z_split.real == pytest.approx(0.135, rel=1e-3) and abs(found.z_split.imag) < 1e-3
    assert found.a_c == pytest.approx(amplitude / math.sqrt(0.02), rel=1e-3)
    assert found.delta.real == pytest.approx(-0.135 / 220, rel=1e-3)
    assert found.levels["tail"] == pytest.approx(0.8)


def test_core_figures_refuse_a_short_record():
    time, out_p, out_n, pin, _ = synthetic_core(stop=50e-9)
    with pytest.raises(spectrum.RecordError):
        model.core_figures(time, out_p, out_n, pin, {})


def test_trim_weights_keep_the_real_part():
    pins = (0.01 + 0j, 0.01 + 0j)
    f_out = 500e6
    weights = {sign * bit: complex(1e-6 * bit * sign, 2e-8) for bit in model.corr.BITS for sign in (1, -1)}
    found, dropped = model.trim_weights(weights, pins, f_out)
    value = weights[-4] / (2 * 0.01**2) / model.pole(model.BEAT, f_out)
    assert found["t_n4"] == pytest.approx(value.real) and found["t_n4"] < 0 < found["t_p4"]
    assert dropped["t_n4"] == pytest.approx(math.degrees(np.angle(value)))


# headers

HEADER = """* tt sample 4
.param MC_MM_SWITCH=1
.include /kit/models_fet.spice
.option seed=4
.temp 27
.param vdd=1.8
"""


def test_sampled_header_from_signoff():
    assert ".option seed=4" in model.sampled(HEADER, 4, from_signoff=True)
    assert ".param MC_MM_SWITCH=0" in model.plain(HEADER)


@pytest.mark.parametrize("text", [HEADER.replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0"), HEADER.replace("seed=4", "seed=5"),
                                  HEADER.replace(".param MC_MM_SWITCH=1\n", ""), HEADER + ".option seed=4\n"])
def test_sampled_header_that_does_not_draw_this_sample_fails(text):
    with pytest.raises(headers.HeaderError):
        model.sampled(text, 4, from_signoff=True)


def test_header_by_hand_is_seeded():
    text = model.sampled(HEADER.replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0").replace("seed=4", "seed=1"), 9, from_signoff=False)
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=9" in text


def test_sample_seed_must_be_given(monkeypatch):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    with pytest.raises(headers.HeaderError):
        model.sample_seed()
    monkeypatch.setenv("SIGNOFF_SEED", "x")
    with pytest.raises(headers.HeaderError):
        model.sample_seed()


# the samples of a sign-off run

def test_worst_sample_in_both_orders():
    figures = {seed: 60.0 - 0.37 * seed + 4 * math.sin(seed) for seed in range(1, 31)}
    lowest = min(figures, key=figures.get)
    assert model.worst_sample(figures) == (lowest, figures[lowest])
    assert model.worst_sample(dict(reversed(list(figures.items())))) == (lowest, figures[lowest])
    assert model.worst_sample({3: 41.0, 1: 29.5, 2: 30.0}) == (1, 29.5)
    assert model.worst_sample({1: 30.0, 2: 29.5, 3: 41.0}) == (2, 29.5)


def write_samples(folder, figures):
    for seed, text in figures.items():
        (folder / f"tt_sample_{seed}").mkdir()
        (folder / f"tt_sample_{seed}" / "command.log").write_text(f"seed = {seed}\n{text}\n")


def test_summary_names_the_worst(tmp_path, capsys):
    write_samples(tmp_path, {seed: f"iip2_untrimmed_dbm = {50 + (seed * 7) % 11}" for seed in range(1, 31)})
    model.summary(tmp_path)
    out = capsys.readouterr().out
    assert "worst_seed = 11" in out and "worst_iip2_untrimmed_dbm = 50.000" in out


@pytest.mark.parametrize("broken", ["iip2_untrimmed_dbm = nan", "iip2_untrimmed_dbm = 4x", "", None])
def test_summary_with_a_missing_or_garbled_sample_fails(tmp_path, broken):
    figures = {seed: "iip2_untrimmed_dbm = 55" for seed in range(1, 31)}
    if broken is None:
        del figures[17]
    else:
        figures[17] = broken
    write_samples(tmp_path, figures)
    with pytest.raises((model.ModelError, ValueError)):
        model.summary(tmp_path)
