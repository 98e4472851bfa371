import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import figure_table  # noqa: E402
from figure_table import FigureError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "figure_table")
OFFSET = "replica_offset:offset_mv,replica_mv"
PULSE = "pulse:held_fs_v,residue_pct"
EDGE = "edge:edge_shift_pct"


def folder(label, root=CASES):
    return f"{label}={os.path.join(root, label)}"


def table(capsys, argv):
    assert figure_table.main(argv) == 0
    return [line.split() for line in capsys.readouterr().out.splitlines()]


def test_figures_of_run_and_post_script():
    run = os.path.join(CASES, "gear", "pulse", "tt")
    assert figure_table.read_figures(run, ["residue_pct", "held_fs_v"]) == {
        "held_fs_v": 0.99014, "residue_pct": 0.12083}
    run = os.path.join(CASES, "trap", "edge", "ss_3v0_m20")
    assert figure_table.read_figures(run, ["edge_shift_pct"]) == {"edge_shift_pct": 0.072009}


def test_samples_kept_apart(capsys):
    lines = table(capsys, ["samples", "--figures", OFFSET, "--samples", "2",
                           folder("merged"), folder("unmerged")])
    assert lines[1] == ["1", "10", "13", "1.5", "0.25"]
    assert lines[2] == ["2", "14", "12", "-0.5", "0.75"]
    assert lines[3] == ["mean", "12", "12.5", "0.5", "0.5"]
    assert lines[4] == ["std", "2.83", "0.707", "1.41", "0.354"]


def test_difference_is_second_less_first(capsys):
    argv = ["corners", "--figures", PULSE, "--figures", EDGE, "--corners", "tt,ss_3v0_m20"]
    lines = table(capsys, argv + [folder("trap"), folder("gear")])
    assert lines[1] == ["pulse", "held_fs_v", "tt", "0.98914", "0.99014", "+0.001"]
    assert lines[4] == ["pulse", "residue_pct", "ss_3v0_m20", "0.18931", "0.20931", "+0.02"]
    assert lines[5] == ["edge", "edge_shift_pct", "tt", "0.0790129", "0.0590129", "-0.02"]
    lines = table(capsys, argv + [folder("gear"), folder("trap")])
    assert lines[1] == ["pulse", "held_fs_v", "tt", "0.99014", "0.98914", "-0.001"]
    assert lines[5] == ["edge", "edge_shift_pct", "tt", "0.0590129", "0.0790129", "+0.02"]


def test_missing_run_fails(capsys):
    argv = ["samples", "--figures", OFFSET, "--samples", "3", folder("merged"), folder("unmerged")]
    assert figure_table.main(argv) == 1
    assert "tt_sample_3" in capsys.readouterr().err
    argv = ["corners", "--figures", PULSE, "--corners", "tt,ff_3v6_85", folder("trap"), folder("gear")]
    assert figure_table.main(argv) == 1
    assert "ff_3v6_85" in capsys.readouterr().err


@pytest.mark.parametrize("change", ["edit", "remove"])
def test_runs_of_different_cells_fail(tmp_path, capsys, change):
    shutil.copytree(CASES, tmp_path / "cases")
    cells = tmp_path / "cases" / "gear" / "pulse" / "ss_3v0_m20" / "cells.spice"
    if change == "edit":
        cells.write_text(cells.read_text().replace("1k", "2k"))
    else:
        os.remove(cells)
    argv = ["corners", "--figures", PULSE, "--corners", "tt,ss_3v0_m20",
            folder("trap", tmp_path / "cases"), folder("gear", tmp_path / "cases")]
    assert figure_table.main(argv) == 1
    error = capsys.readouterr().err
    assert "ss_3v0_m20" in error
    assert ("different cells" if change == "edit" else "missing") in error


def test_missing_post_script_output_fails(tmp_path):
    shutil.copytree(os.path.join(CASES, "gear", "edge", "tt"), tmp_path / "tt")
    os.remove(tmp_path / "tt" / "post.log")
    with pytest.raises(FigureError, match="no edge_shift_pct"):
        figure_table.read_figures(str(tmp_path / "tt"), ["edge_shift_pct"])


@pytest.mark.parametrize("text, message", [
    ("offset_mv = 12\n", "no replica_mv"),
    ("offset_mv = 12\nreplica_mv = nan\n", "is nan"),
    ("offset_mv = 12\nreplica_mv = $&replica\n", "not a number"),
    ("offset_mv = 12\noffset_mv = 13\nreplica_mv = 1\n", "printed twice"),
])
def test_garbled_run_fails(tmp_path, text, message):
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(FigureError, match=message):
        figure_table.read_figures(str(tmp_path), ["offset_mv", "replica_mv"])


@pytest.mark.parametrize("argv", [
    ["samples", "--figures", "offset_mv", "--samples", "2", "merged=x"],
    ["samples", "--figures", OFFSET, "--samples", "1", "merged=x"],
    ["samples", "--figures", OFFSET, "--samples", "2", "merged"],
])
def test_bad_arguments_fail(argv):
    assert figure_table.main(argv) == 1
