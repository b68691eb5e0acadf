import numpy as np
import pytest

from tidmix import chain, model, spectrum

PARAMETERS = {"gain": 5.0, "a_c": 0.25, "b2_0": 3e-3, "f_out": 460e6}
AMPLITUDE = chain.available_amplitude(-25.0)
PINS = (AMPLITUDE * (1 + 0j), AMPLITUDE * 0.9j)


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
