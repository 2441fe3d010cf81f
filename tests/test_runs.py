"""Sign-off run figure tests"""

import pytest

from measure import runs


def write_runs(root, skip=None):
    for index, corner in enumerate(runs.CORNERS):
        read = root / "read" / corner
        model = root / "model" / corner
        read.mkdir(parents=True)
        model.mkdir(parents=True)
        if corner != skip:
            (read / "post.log").write_text(f"access_ns = {1.0 + index / 10}\nsplit_mv = {900 - 10 * index}\n")
        (model / "command.log").write_text(f"model: progress\naccess_ns = {1.05 + index / 10:.4f}\n"
                                           f"split_mv = {880 - 10 * index}\n")


def test_corner_figures_follow_the_corner_order(tmp_path):
    write_runs(tmp_path)
    figures = runs.corner_figures(tmp_path)
    assert figures["access"] == pytest.approx([1.0, 1.1, 1.2, 1.3, 1.4])
    assert figures["model_access"] == pytest.approx([1.05, 1.15, 1.25, 1.35, 1.45])
    assert figures["split"] == pytest.approx([900, 890, 880, 870, 860])
    assert figures["model_split"] == pytest.approx([880, 870, 860, 850, 840])


def test_printed_takes_the_last_value(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("access_ns = 2.0\nother = 5\naccess_ns = 1.5\n")
    assert runs.printed(log, "access_ns") == 1.5


def test_a_missing_run_fails(tmp_path):
    write_runs(tmp_path, skip="ss_hot")
    with pytest.raises(FileNotFoundError):
        runs.corner_figures(tmp_path)


def test_a_run_without_the_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("access_ns = \n")
    with pytest.raises(ValueError, match="prints no access_ns"):
        runs.printed(log, "access_ns")
