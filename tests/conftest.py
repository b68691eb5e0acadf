import subprocess

import pytest

from tidmix import model


@pytest.fixture(scope="session")
def compiled(tmp_path_factory):
    target = tmp_path_factory.mktemp("osdi") / "tidmix_model.osdi"
    done = subprocess.run(["openvaf", str(model.SOURCE), "-o", str(target)], capture_output=True, text=True)
    assert done.returncode == 0 and target.is_file(), done.stdout + done.stderr
    return target
