import cmath
import math
import shutil
import subprocess

import numpy as np
import pytest

from tidmix import chain, corr, header, model, spectrum, trim

SS_COLD = """* ss_cold
.param MC_MM_SWITCH=1
.include /kit/combined/continuous/parameters_fet_ss.spice
.include /kit/combined/continuous/parameters_res_high.spice
.include /kit/combined/continuous/parameters_cap_high.spice
.include /kit/combined/continuous/models_fet.spice
.include /kit/combined/corners/ss.spice
.include /kit/combined/corners/ss/specialized_cells.spice
.include /kit/combined/rescap/res_high__cap_high.spice
.include /kit/combined/rescap/res_high__cap_high__lin.spice
.option seed=14 reltol=1e-4
.temp -40
.param vdd=1.71
"""

TT = """* ss_cold
.param MC_MM_SWITCH=1
.include /kit/combined/continuous/parameters_fet_tt.spice
.include /kit/combined/continuous/parameters_res_nom.spice
.include /kit/combined/continuous/parameters_cap_nom.spice
.include /kit/combined/continuous/models_fet.spice
.include /kit/combined/corners/tt.spice
.include /kit/combined/corners/tt/specialized_cells.spice
.include /kit/combined/rescap/res_typical__cap_typical.spice
.include /kit/combined/rescap/res_typical__cap_typical__lin.spice
.option seed=14 reltol=1e-4
.temp 27
.param vdd=1.8
"""


def test_typical_header_swaps_process_passives_temperature_and_supply():
    assert trim.typical_header(SS_COLD) == TT
    assert trim.typical_header(SS_COLD.replace("ss", "ff").replace("high", "low")) == TT.replace("* ss_cold", "* ff_cold")


@pytest.mark.parametrize("line", [".temp -40\n", ".param vdd=1.71\n",
                                  ".include /kit/combined/corners/ss.spice\n",
                                  ".include /kit/combined/rescap/res_high__cap_high__lin.spice\n"])
def test_typical_header_without_a_corner_line_fails(line):
    with pytest.raises(header.HeaderError):
        trim.typical_header(SS_COLD.replace(line, ""))


def test_typical_header_with_a_corner_line_twice_fails():
    with pytest.raises(header.HeaderError):
        trim.typical_header(SS_COLD + ".temp 85\n")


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


def memory_phasors(beats, b2_0=-0.0137, b2_m=0.006, f_m=8e6, phase=3.0):
    return [cmath.rect(1, math.radians(phase)) * (b2_0 + b2_m / (1 + 1j * beat / f_m)) for beat in beats]


def test_fit_recovers_a_known_memory_and_predicts_the_check_beat():
    fit = trim.fit_memory(trim.FIT_BEATS, memory_phasors(trim.FIT_BEATS))
    assert fit.memory
    assert (fit.b2_0, fit.b2_m, fit.f_m, fit.phase_deg) == pytest.approx((-0.0137, 0.006, 8e6, 3.0), rel=1e-6)
    assert fit.at(trim.CHECK_BEAT) == pytest.approx(memory_phasors([trim.CHECK_BEAT])[0], rel=1e-6)


def test_fit_keeps_the_sign_and_ignores_the_order_of_the_beats():
    beats = list(reversed(trim.FIT_BEATS))
    fit = trim.fit_memory(beats, memory_phasors(beats, b2_0=0.0137, b2_m=-0.006, phase=-40.0))
    assert (fit.b2_0, fit.b2_m, fit.f_m, fit.phase_deg) == pytest.approx((0.0137, -0.006, 8e6, -40.0), rel=1e-6)
    turned = trim.fit_memory(beats, memory_phasors(beats, b2_0=0.0137, b2_m=-0.006, phase=140.0))
    assert (turned.b2_0, turned.b2_m) == pytest.approx((-0.0137, 0.006), rel=1e-6)


def test_fit_refuses_beats_that_all_lie_above_the_corner():
    beats = (10e6, 20e6, 40e6)
    with pytest.raises(trim.FitError, match="above"):
        trim.fit_memory(beats, memory_phasors(beats, f_m=2e6))


def test_fit_refuses_beats_that_all_lie_below_the_corner():
    beats = (1e6, 2e6, 4e6)
    with pytest.raises(trim.FitError, match="below"):
        trim.fit_memory(beats, memory_phasors(beats, b2_m=0.02, f_m=30e6))


def test_flat_phasors_give_no_memory_and_no_corner():
    phasors = [cmath.rect(0.0137, math.radians(angle)) for angle in (180.6, 178.1, 179.1)]
    fit = trim.fit_memory(trim.FIT_BEATS, phasors)
    assert not fit.memory and fit.b2_m == 0 and math.isnan(fit.f_m)
    assert fit.b2_0 == pytest.approx(-0.0137, rel=2e-3)
    assert fit.at(1e6) == pytest.approx(fit.at(40e6))


@pytest.mark.parametrize("beats, phasors", [
    ((5e6, 20e6), memory_phasors((5e6, 20e6))),
    (trim.FIT_BEATS, memory_phasors(trim.FIT_BEATS)[:2]),
    (trim.FIT_BEATS, [0.01, complex("nan"), 0.01j]),
    ((5e6, 5e6, 40e6), memory_phasors((5e6, 5e6, 40e6))),
    ((-5e6, 20e6, 40e6), memory_phasors((5e6, 20e6, 40e6))),
])
def test_fit_refuses_short_or_garbled_beats(beats, phasors):
    with pytest.raises(trim.FitError):
        trim.fit_memory(beats, phasors)


OUTPUTS = (0.078 + 0.01j, -0.05 + 0.06j, 13.6e-6 * cmath.rect(1, 2.83))
PINS = (0.0166 * cmath.rect(1, -1.79), 0.0165 * cmath.rect(1, -1.78))
GATES = (0.030 * cmath.rect(1, 0.4), 0.0298 * cmath.rect(1, 0.2))


def write_record(path, stop=151e-9, garble=False):
    """A chain record in wrdata's layout: output, pin and gate with known phasors, 8 more columns."""
    start = chain.SETTLE
    steps = np.random.default_rng(3).uniform(1.0, 1.9, 40000) * 1e-12
    time = 97e-9 + np.concatenate(([0.0], np.cumsum(steps)))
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
    write_record(tmp_path / "run", stop=140e-9)
    with pytest.raises(spectrum.RecordError):
        trim.read_run(tmp_path / "run")


def test_garbled_record_fails(tmp_path):
    write_record(tmp_path / "run", garble=True)
    with pytest.raises(spectrum.RecordError):
        trim.read_run(tmp_path / "run")


def test_missing_record_fails(tmp_path):
    with pytest.raises(spectrum.RecordError):
        trim.read_run(tmp_path / "nothing")


def test_beat_fit_b2_lands_on_the_array_axis_with_its_quadrature_reported():
    pins = (cmath.rect(0.0166, -1.79), cmath.rect(0.0165, -1.78))
    gates = (cmath.rect(0.030, 0.4), cmath.rect(0.0298, 0.2))
    measured = weights(5.7e-6, math.radians(177))
    frame = trim.make_frame(pins, measured, 500e6)
    loads = {trim.LOAD_REFERENCE: 250.0 + 0j, trim.BEAT: 250.0 * trim.pole(trim.BEAT, 500e6)}
    record = trim.Record(pins, gates, (0j, 0j), 0j)
    choice = trim.Choice(14, None, record, measured, frame, {"gain": 4.7, "a_c": 1e3, "f_out": 500e6}, {}, 0)
    # a memoryless b2 whose transistor phasor lies exactly along the array's positive weights
    along = measured[1] / (2 * gates[1] * gates[0].conjugate() * trim.pole(trim.BEAT, 500e6))
    fit = trim.BeatFit(abs(along), 0.0, math.nan, math.degrees(cmath.phase(along)), False, 0.0, 0.0)
    parameters, angle = trim.spectrum_parameters(choice, fit, record, loads)
    assert angle == pytest.approx(0, abs=1e-6)
    assert parameters["b2_0"] == pytest.approx(frame.b2(measured[1]).real, rel=1e-9)
    assert parameters["b2_m"] == 0
    turned = trim.BeatFit(abs(along), 0.0, math.nan, math.degrees(cmath.phase(along)) + 90, False, 0.0, 0.0)
    parameters, angle = trim.spectrum_parameters(choice, turned, record, loads)
    assert angle == pytest.approx(90, abs=1e-6)
    assert abs(parameters["b2_0"]) < 1e-9 * abs(frame.b2(measured[1]))


def test_window_spectrum_reads_tone_amplitudes():
    time = np.linspace(0, 3e-6, 20001)
    values = 0.08 * np.cos(2 * np.pi * 4e6 * time) - 2e-5 * np.sin(2 * np.pi * 1e6 * time)
    frequencies, amplitudes = trim.window_spectrum(time, values, 1e-6, 2e-6, 0.15e-9)
    assert amplitudes[np.argmin(abs(frequencies - 4e6))] == pytest.approx(0.08, rel=1e-6)
    assert amplitudes[np.argmin(abs(frequencies - 1e6))] == pytest.approx(2e-5, rel=1e-3)
    assert amplitudes[np.argmin(abs(frequencies - 2e6))] < 1e-9
    with pytest.raises(spectrum.RecordError):
        trim.window_spectrum(time[:12000], values[:12000], 1e-6, 2e-6, 0.15e-9)
