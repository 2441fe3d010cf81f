"""snm bench post-processing"""

import os
import shutil
import subprocess
import sys

import pytest
from post_runner import ROOT, figures, run_post

CASE = ROOT / "tests" / "cases" / "snm_steps"


# Step inverters at 0.7 and 1.0 V, and a symmetric pair at 0.9 V

def test_step_case():
    result = run_post("measure.snm_post", CASE)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["normal_mv"] == pytest.approx(700, abs=1)
    assert values["dependable_mv"] == pytest.approx(900, abs=1)


@pytest.mark.parametrize("mode", ["normal", "dependable"])
def test_missing_file_fails(tmp_path, mode):
    shutil.copytree(CASE, tmp_path, dirs_exist_ok=True)
    (tmp_path / f"{mode}.txt").unlink()
    result = run_post("measure.snm_post", tmp_path)
    assert result.returncode != 0
    assert "_mv" not in result.stdout


@pytest.mark.parametrize("mode", ["normal", "dependable"])
def test_garbled_file_fails(tmp_path, mode):
    shutil.copytree(CASE, tmp_path, dirs_exist_ok=True)
    path = tmp_path / f"{mode}.txt"
    path.write_text(path.read_text().replace("1.8000000000e+00", "nan", 1))
    result = run_post("measure.snm_post", tmp_path)
    assert result.returncode != 0
    assert "_mv" not in result.stdout


def test_no_run_folder_fails():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "measure.snm_post"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
