"""A plain deck's run is refused when its log reports a failed operating point (design review R12)."""

import subprocess
import sys

import pytest

from tidmix import ngspice, post

FALLBACK = """Circuit: * tidmix startup
Warning: Dynamic gmin stepping failed
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
settle_error_pct = 1.2e-05
"""


def test_post_refuses_a_log_with_the_transient_fallback(tmp_path):
    (tmp_path / "run.log").write_text(FALLBACK)
    with pytest.raises(ngspice.SimulationError, match="(?i)transient op"):
        post.log(tmp_path)


def test_post_command_exits_non_zero_on_the_fallback_and_on_a_missing_log(tmp_path):
    (tmp_path / "run.log").write_text(FALLBACK)
    done = subprocess.run([sys.executable, "-m", "tidmix.post", "log", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0 and "transient op" in done.stderr.lower()
    (tmp_path / "run.log").unlink()
    done = subprocess.run([sys.executable, "-m", "tidmix.post", "log", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0 and "no ngspice log" in done.stderr


def test_post_passes_a_clean_log(tmp_path):
    (tmp_path / "run.log").write_text("Circuit: * tidmix s11\ns11_db = -1.65e+01\n")
    post.log(tmp_path)


def test_noise_figure_adds_the_load_against_both_sidebands():
    # source 1 unit at the EMF, chain 1 unit: 3 dB held; the pin sees half the EMF, gain 4
    held, whole = post.noise_figure(2.0, 1.0, 2.0, 0.5, 4.0)
    assert held == pytest.approx(2.0)
    # source at the output from both sidebands: 2 * 1 * 0.25 * 16 = 8, so the load adds 2 / 8
    assert whole == pytest.approx(2.25)


def test_noise_figure_refuses_a_source_without_noise():
    with pytest.raises(ValueError):
        post.noise_figure(1.0, 1.0, 2.0, 0.5, 4.0)
