"""vmin bench post-processing"""

import shutil

import numpy as np
import pytest
from post_runner import ROOT, figures, run_post

from measure.vmin_post import zero_crossing

CASE = ROOT / "tests" / "cases" / "vmin_steps"


# Step inverters tripping at half the supply less 0.1 V (normal) and 0.06 V (dependable)

def test_step_case():
    result = run_post("measure.vmin_post", CASE)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["normal_v"] == pytest.approx(0.2, abs=1e-3)
    assert values["dependable_v"] == pytest.approx(0.12, abs=1e-3)


def test_crossing_extrapolates_last_two_margins():
    points = [(1.0, 0.3), (0.8, 0.2), (0.6, 0.1), (0.4, 0.0)]
    assert zero_crossing(points) == pytest.approx(0.4)
    points = [(1.0, 0.3), (0.8, 0.2), (0.6, 0.05), (0.4, 0.0)]
    assert zero_crossing(points) == pytest.approx(0.6 - 0.05 / 0.75)


def test_crossing_bounded_by_empty_point():
    points = [(1.0, 0.11), (0.8, 0.1), (0.6, 0.0)]
    assert zero_crossing(points) == pytest.approx(0.6)


def test_no_crossing_in_range():
    assert zero_crossing([(1.0, 0.3), (0.8, 0.2), (0.6, 0.1)]) is None


def test_crossing_after_a_rising_margin_takes_the_last_margin():
    points = [(0.40, 0.0428), (0.38, 0.025), (0.36, 0.0072), (0.34, 0.0098), (0.32, 0.0)]
    assert zero_crossing(points) == pytest.approx(0.34)
    assert zero_crossing([(1.0, 0.3), (0.8, 0.0), (0.6, 0.0)]) == pytest.approx(1.0)


@pytest.mark.parametrize("mode", ["normal", "dependable"])
def test_no_zero_in_sweep_fails(tmp_path, mode):
    shutil.copytree(CASE, tmp_path, dirs_exist_ok=True)
    for index in (6, 7):
        (tmp_path / f"{mode}_{index}.txt").unlink()
    result = run_post("measure.vmin_post", tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""


@pytest.mark.parametrize("mode", ["normal", "dependable"])
def test_zero_at_top_fails(tmp_path, mode):
    shutil.copytree(CASE, tmp_path, dirs_exist_ok=True)
    inputs = np.linspace(0.0, 1.6, 11)
    weak = 1.6 - 0.9 * inputs
    np.savetxt(tmp_path / f"{mode}_0.txt", np.column_stack([inputs, weak, inputs, weak]))
    result = run_post("measure.vmin_post", tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""


@pytest.mark.parametrize("mode", ["normal", "dependable"])
def test_garbled_file_fails(tmp_path, mode):
    shutil.copytree(CASE, tmp_path, dirs_exist_ok=True)
    path = tmp_path / f"{mode}_3.txt"
    path.write_text(path.read_text()[:40])
    result = run_post("measure.vmin_post", tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""


def test_empty_folder_fails(tmp_path):
    result = run_post("measure.vmin_post", tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""


def test_missing_folder_fails(tmp_path):
    result = run_post("measure.vmin_post", tmp_path / "absent")
    assert result.returncode == 1
