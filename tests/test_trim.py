import cmath
import math
import shutil
import subprocess

import numpy as np
import pytest

from tidmix import chain, corr, model, spectrum, trim


def test_least_code_picks_the_smallest_residual_in_either_order():
    residuals = {-3: 2e-6, -2: 0.7e-6 + 0.4e-6j, -1: 0.9e-6, 0: 4e-6, 1: 6e-6}
    assert trim.least_code(residuals) == -2
    assert trim.least_code(dict(reversed(list(residuals.items())))) == -2
    residuals[1] = 0.1e-6
    assert trim.least_code(residuals) == 1
    assert trim.least_code(dict(reversed(list(residuals.items())))) == 1


def test_least_code_of_equal_residuals_is_the_smaller_code_and_nothing_fails():
    assert trim.least_code({2: 1e-6, -1: 1e-6j, 1: -1e-6}) == -1
    assert trim.least_code({1: -1e-6, -1: 1e-6j}) == -1
    with pytest.raises(ValueError):
        trim.least_code({})
    with pytest.raises(ValueError):
        trim.least_code({0: complex("nan"), 1: 1e-6})


def test_one_phasor_splits_into_static_and_memory_parts_exactly():
    b2 = 0.024 - 0.006j
    b2_0, b2_m = trim.split_phasor(b2, 20e6, 20e6)
    assert b2_0 + b2_m / (1 + 1j) == pytest.approx(b2)
    assert (b2_0, b2_m) == pytest.approx((0.018, 0.012))
    b2_0, b2_m = trim.split_phasor(b2.conjugate(), 20e6, 8e6)
    assert b2_0 + b2_m / (1 + 2.5j) == pytest.approx(b2.conjugate())
    assert b2_m < 0


def weights(step, angle):
    """Bit weights on one axis, the negative array opposite the positive one."""
    found = {bit: bit * step * cmath.rect(1, angle) for bit in corr.BITS}
    return found | {-bit: -value for bit, value in found.items()}


def test_frame_puts_the_weights_on_the_real_axis():
    pins = (cmath.rect(0.0166, -1.79), cmath.rect(0.0165, -1.78))
    measured = weights(5.7e-6, math.radians(177))
    frame = trim.make_frame(pins, measured, 500e6)
    parameters = trim.trim_parameters(-13.6e-6 + 4.2e-6j, measured, frame)
    assert parameters["t_p4"] == pytest.approx(4 * parameters["t_p1"])
    assert parameters["t_n1"] == pytest.approx(-parameters["t_p1"])
    assert parameters["t_p1"] > 0
    assert abs(frame.b2(measured[8]).imag) < 1e-9 * abs(frame.b2(measured[8]))
    back = frame.transistor(frame.scale * (parameters["b2_0"] + parameters["b2_m"] * trim.pole(20e6, parameters["f_m"])))
    assert back == pytest.approx(-13.6e-6 + 4.2e-6j)


def test_model_chooses_the_code_that_the_weights_predict(tmp_path):
    if not (shutil.which("ngspice") and shutil.which("openvaf")):
        pytest.fail("ngspice and openvaf are needed to run the model")
    pins = (cmath.rect(0.0166, -1.79), cmath.rect(0.0165, -1.78))
    measured = weights(5.7e-6, math.radians(177))
    untrimmed = -5.3 * measured[1] + 0.8e-6 * cmath.rect(1, math.radians(87))
    frame = trim.make_frame(pins, measured, 500e6)
    parameters = {"gain": 4.7, "a_c": 1e3, "f_out": 500e6, **trim.trim_parameters(untrimmed, measured, frame)}
    osdi = tmp_path / "tidmix_model.osdi"
    subprocess.run(["openvaf", str(model.SOURCE), "-o", str(osdi)], check=True, capture_output=True)
    found = trim.run_model(tmp_path, "codes", parameters, [-7, -5, -6, 0, 5, 6], pins, chain.TONES, osdi=osdi)
    im2 = {code: values[trim.BEAT] for code, values in found.items()}
    assert trim.least_code(im2) == 5
    for code in (0, 5, 6, -6):
        assert frame.transistor(im2[code]) == pytest.approx(untrimmed + corr.predict(code, measured), abs=2e-3 * abs(untrimmed))


def test_code_cancels_the_mismatch_part_and_leaves_the_floor(tmp_path, compiled):
    pins = (cmath.rect(0.0166, -1.79), cmath.rect(0.0165, -1.78))
    measured = weights(5.7e-6, math.radians(177))
    floor = 3.2 * measured[1] * cmath.rect(1, math.radians(40))
    untrimmed = -5.3 * measured[1] + floor
    frame = trim.make_frame(pins, measured, 500e6)
    codes = [-9, -8, 0, 4, 5, 6, 7, 8]
    chosen = {}
    for label, less in (("floor off", floor), ("floor kept", 0j)):
        parameters = {"gain": 4.7, "a_c": 1e3, "f_out": 500e6, **trim.trim_parameters(untrimmed - less, measured, frame)}
        found = trim.run_model(tmp_path / label.replace(" ", "_"), "codes", parameters, codes, pins, chain.TONES, osdi=compiled)
        chosen[label] = trim.least_code({code: values[trim.BEAT] for code, values in found.items()})
        im2 = {code: values[trim.BEAT] for code, values in found.items()}
        if label == "floor off":
            choice = trim.Choice(1, None, None, measured, frame, parameters, im2, chosen[label], floor=floor)
            assert choice.predicted == pytest.approx(untrimmed + corr.predict(chosen[label], measured), abs=3e-3 * abs(untrimmed))
    assert chosen["floor off"] == 5
    assert chosen["floor kept"] != 5


OUTPUTS = (0.078 + 0.01j, -0.05 + 0.06j, 13.6e-6 * cmath.rect(1, 2.83))
PINS = (0.0166 * cmath.rect(1, -1.79), 0.0165 * cmath.rect(1, -1.78))
GATES = (0.030 * cmath.rect(1, 0.4), 0.0298 * cmath.rect(1, 0.2))


def write_record(path, stop=chain.SETTLE + chain.WINDOW + 1e-9, garble=False):
    """A chain record in wrdata's layout: output, pin and gate with known phasors, 8 more columns."""
    start = chain.SETTLE
    steps = np.random.default_rng(3).uniform(1.0, 1.9, 40000) * 1e-12
    time = start - 3e-9 + np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= stop]

    def wave(phasors, frequencies):
        return sum(abs(p) * np.cos(2 * np.pi * f * (time - start) + cmath.phase(p)) for p, f in zip(phasors, frequencies))

    output = wave(OUTPUTS, (60e6, 80e6, 20e6))
    columns = [output, wave(PINS, chain.TONES), wave(GATES, chain.TONES)] + [np.ones_like(time)] * 8
    data = np.column_stack([value for column in columns for value in (time, column)])
    path.mkdir(parents=True, exist_ok=True)
    text = "\n".join(" ".join(f"{value:.12e}" for value in row) for row in data)
    if garble:
        text = text.replace("e-", "e=", 1)
    (path / "two_tone.data").write_text(text + "\n")


def test_record_gives_known_pin_gate_and_output_phasors(tmp_path):
    write_record(tmp_path / "run")
    record = trim.read_run(tmp_path / "run")
    assert record.pins == pytest.approx(PINS, rel=1e-4)
    assert record.gates == pytest.approx(GATES, rel=1e-4)
    assert record.fundamentals == pytest.approx(OUTPUTS[:2], rel=1e-4)
    assert record.im2 == pytest.approx(OUTPUTS[2], rel=1e-3)


def test_short_record_fails(tmp_path):
    write_record(tmp_path / "run", stop=chain.SETTLE + chain.WINDOW - 10e-9)
    with pytest.raises(spectrum.RecordError):
        trim.read_run(tmp_path / "run")


def test_garbled_record_fails(tmp_path):
    write_record(tmp_path / "run", garble=True)
    with pytest.raises(spectrum.RecordError):
        trim.read_run(tmp_path / "run")


def test_missing_record_fails(tmp_path):
    with pytest.raises(spectrum.RecordError):
        trim.read_run(tmp_path / "nothing")
