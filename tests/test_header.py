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


SAMPLE = """* tt sample 4
.param MC_MM_SWITCH=1
.include /kit/models_fet.spice
.option seed=4
.temp 27
.param vdd=1.8
"""


def test_sampled_header_from_signoff():
    assert ".option seed=4" in header.sampled(SAMPLE, 4, from_signoff=True)
    assert ".param MC_MM_SWITCH=0" in header.plain(SAMPLE)


@pytest.mark.parametrize("text", [SAMPLE.replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0"), SAMPLE.replace("seed=4", "seed=5"),
                                  SAMPLE.replace(".param MC_MM_SWITCH=1\n", ""), SAMPLE + ".option seed=4\n"])
def test_sampled_header_that_does_not_draw_this_sample_fails(text):
    with pytest.raises(header.HeaderError):
        header.sampled(text, 4, from_signoff=True)


def test_header_by_hand_is_seeded():
    text = header.sampled(SAMPLE.replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0").replace("seed=4", "seed=1"), 9, from_signoff=False)
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=9" in text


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
    assert header.typical_header(SS_COLD) == TT
    assert header.typical_header(SS_COLD.replace("ss", "ff").replace("high", "low")) == TT.replace("* ss_cold", "* ff_cold")


@pytest.mark.parametrize("line", [".temp -40\n", ".param vdd=1.71\n",
                                  ".include /kit/combined/corners/ss.spice\n",
                                  ".include /kit/combined/rescap/res_high__cap_high__lin.spice\n"])
def test_typical_header_without_a_corner_line_fails(line):
    with pytest.raises(header.HeaderError):
        header.typical_header(SS_COLD.replace(line, ""))


def test_typical_header_with_a_corner_line_twice_fails():
    with pytest.raises(header.HeaderError):
        header.typical_header(SS_COLD + ".temp 85\n")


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
