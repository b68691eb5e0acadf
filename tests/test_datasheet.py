import pytest

from tidmix import datasheet

WEIGHTS = {f"t_{side}{bit}": (1 if side == "p" else -1) * 0.01 * bit for side in "pn" for bit in (1, 2, 4, 8, 16)}


def test_best_code_cancels_either_sign():
    assert datasheet.best(-0.05, WEIGHTS) == 5
    assert datasheet.best(0.05, WEIGHTS) == -5
    assert datasheet.best(0.0, WEIGHTS) == 0


def test_best_code_prefers_the_smaller_of_two_equal():
    assert datasheet.best(-0.005, WEIGHTS) == 0


def test_margin_of_min_and_max_rows():
    assert datasheet.margin({"min": "10"}, 13.5) == pytest.approx(3.5)
    assert datasheet.margin({"max": "-8"}, -10.5) == pytest.approx(2.5)
    assert datasheet.margin({"max": "0.5"}, 0.6) == pytest.approx(-0.1)


def test_figures_and_missing_names(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("seed = 2\nweight +1: 3.5 uV at +175 deg\niip2_dbm = 67.2\n")
    found = datasheet.figures(log)
    assert found == {"seed": 2.0, "iip2_dbm": 67.2}
    with pytest.raises(datasheet.RunError):
        datasheet.need(found, ["seed", "code"], log)
    with pytest.raises(datasheet.RunError):
        datasheet.figures(tmp_path / "absent.log")
    log.write_text("seed = 2\niip2_dbm = 6.7.2\n")
    with pytest.raises(datasheet.RunError):
        datasheet.figures(log)


def test_samples_need_all_thirty(tmp_path):
    for seed in (1, 2):
        folder = tmp_path / "spec" / "model" / f"tt_sample_{seed}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(
            f"seed = {seed}\niip2_untrimmed_dbm = 40\nb2_0 = 0.1\ngain_v_per_v = 5\n"
            "f_out_mhz = 480\npin_lower_mv = 14\npin_upper_mv = 14\n")
    with pytest.raises(datasheet.RunError):
        datasheet.samples(tmp_path)


def write_trim_log(root, lines):
    folder = root / "spec" / "iip2_trim" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("seed = 2\ncode = 0\nuntrimmed_iip2_dbm = 67\niip2_dbm = 67\nmodel_f_out = 4.8e8\n" + lines)


def test_trim_weights_keep_size_and_give_positive_codes_negative_b2(tmp_path):
    lines = "".join(f"weight {sign * bit:+3d}: {3.5 * bit:.4f} uV at {175 if sign > 0 else -4:+.2f} deg\n"
                    for bit in (1, 2, 4, 8, 16) for sign in (1, -1))
    write_trim_log(tmp_path, lines)
    weights, trim = datasheet.trim_weights(tmp_path, [0.014, 0.014])
    assert weights["t_p2"] == pytest.approx(2 * weights["t_p1"])
    # a positive code draws its IM2 current from the output that lowers the differential mean
    assert weights["t_p1"] < 0 < weights["t_n1"]
    assert trim["code"] == 0


def test_trim_weights_fail_on_a_missing_bit(tmp_path):
    write_trim_log(tmp_path, "weight  +1: 3.5 uV at +175.00 deg\n")
    with pytest.raises(datasheet.RunError):
        datasheet.trim_weights(tmp_path, [0.014, 0.014])


def test_table_takes_the_worst_sample(tmp_path, monkeypatch):
    folder = tmp_path / "spec"
    folder.mkdir()
    (folder / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "iip2_model_worst,tt sample 1,41.0,dBm,schematic\n"
        "iip2_model_worst,tt sample 2,38.5,dBm,schematic\n"
        "iip2_model_worst,tt sample 3,45.0,dBm,schematic\n")
    text = datasheet.table(tmp_path, "abc1234")
    line = next(row for row in text.splitlines() if "worst of the mismatch seeds" in row)
    assert "| 38.5 |" in line and "+10.5" in line
