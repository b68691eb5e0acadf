import pytest

from tidmix import header, ngspice

HEADER = """.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include /kit/models_fet.spice
.option seed=1 reltol=1e-4
.temp 27
.param vdd=1.8
"""


def test_seed_and_switch_are_set():
    text = header.seeded(HEADER, 17)
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=17 reltol=1e-4" in text
    assert ".param MC_PR_SWITCH=0" in text


def test_header_without_mismatch_switch_fails():
    with pytest.raises(header.HeaderError):
        header.seeded(HEADER.replace(".param MC_MM_SWITCH=0\n", ""), 3)


def test_header_without_seed_line_fails():
    with pytest.raises(header.HeaderError):
        header.seeded(HEADER.replace(".option seed=1 reltol=1e-4\n", ".option reltol=1e-4\n"), 3)


def test_header_with_two_seed_lines_fails():
    with pytest.raises(header.HeaderError):
        header.seeded(HEADER + ".option seed=4\n", 3)


def test_unknown_corner_fails():
    with pytest.raises(header.HeaderError):
        header.by_hand("nokit")


FAILED_OP = """Circuit: tidmix iip2
Warning: Dynamic gmin stepping failed
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
gain_db = 1.55e+01
"""


def test_log_with_failed_operating_point_voids_the_run():
    assert any("transient op" in line.lower() for line in ngspice.problems(FAILED_OP))


def test_clean_log_passes_and_values_are_read():
    clean = "Circuit: tidmix\nDoing analysis at TEMP = 27.000000\ngain_db = 1.55e+01\n"
    assert ngspice.problems(clean) == []
    assert ngspice.values(clean) == {"gain_db": 15.5}


def test_timestep_failure_and_exit_status_void_the_run():
    assert ngspice.problems("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
    assert ngspice.problems("", returncode=1) == ["ngspice exit status 1"]


def test_failed_measure_voids_the_run():
    assert ngspice.problems("vout_max                 failed!\n.meas tran vout_max max v(out) failed!\n")
