"""The committed generated netlists are what their generators type out now."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("block", ["tidmix_switch", "tidmix_corr"])
def test_generated_netlist_matches_its_generator(tmp_path, block):
    (tmp_path / "circuits" / "gen").mkdir(parents=True)
    generator = tmp_path / "circuits" / "gen" / f"{block}.py"
    shutil.copy(ROOT / "circuits" / "gen" / f"{block}.py", generator)
    subprocess.run([sys.executable, str(generator)], check=True, cwd=tmp_path)
    fresh = (tmp_path / "circuits" / f"{block}.spice").read_text()
    assert fresh == (ROOT / "circuits" / f"{block}.spice").read_text(), \
        f"circuits/{block}.spice differs from what circuits/gen/{block}.py writes; run make netlists"
