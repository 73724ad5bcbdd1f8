import os
import re
import subprocess

import pytest

from conftest import ROOT


def search(target=None):
    command = ["ngspice", "-b", "tests/cases/cosim_smoke.sp"] + ([] if target is None else ["-D", f"target={target}"])
    done = subprocess.run(command, cwd=ROOT, text=True, capture_output=True, env=dict(os.environ, SPICE_USERINIT_DIR=str(ROOT / "tests")))
    assert done.returncode == 0, done.stdout[-2000:]
    assert "mismatch" not in done.stdout.lower(), "the logic was not loaded by d_cosim"
    return {name: float(value) for name, value in re.findall(r"(?m)^(code|done_pixels) = (\S+)", done.stdout)}


@pytest.mark.parametrize("target", [21, 10])
def test_the_search_ends_on_its_target(target):
    found = search(target)
    assert found == {"code": target, "done_pixels": 20}


def test_the_default_target_is_21():
    assert search()["code"] == 21
