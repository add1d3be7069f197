import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_rtl_lints_clean():
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not on the PATH")
    done = subprocess.run(["make", "-s", "lint"], cwd=ROOT, capture_output=True, text=True)
    text = done.stdout + done.stderr
    reports = [line for line in text.splitlines() if line.startswith("%")]
    assert done.returncode == 0, text
    assert not reports, "\n".join(reports)
    assert "V e r i l a t i o n   R e p o r t" in text
