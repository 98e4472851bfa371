import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import results_table  # noqa: E402
from results_table import TableError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "results")
ROWS = [os.path.join(CASES, "rows.toml")]


def cells(text, label):
    lines = text.splitlines()
    start = lines.index(f"   * - {label}")
    return [line.strip()[2:].strip() for line in lines[start + 1:start + 7]]


def test_corners_and_worst_samples():
    text = results_table.build(CASES, "a test run", ROWS)
    assert "from a test run" in text.splitlines()[0]
    assert cells(text, "Residue (%)") == ["at most 1", "0.15", "0.2", "0.07", "", "met"]
    # a maximum keeps the largest sample, a minimum the smallest
    assert cells(text, "Residue in mismatch (%)")[4] == "0.3 of 2"
    assert cells(text, "Phase margin in mismatch (deg)")[4] == "61 of 2"
    assert cells(text, "Model agreement (%)")[5] == "not measured"


def test_worst_in_either_order():
    assert results_table.worst([0.3, 0.01], "at most 1") == 0.3
    assert results_table.worst([0.01, 0.3], "at most 1") == 0.3
    assert results_table.worst([75, 61], "at least 60") == 61
    assert results_table.worst([61, 75], "at least 60") == 61


@pytest.mark.parametrize("values, expected", [
    ([1.37, 1.6, 1.74], 1.74),
    ([1.36, 1.6, 1.73], 1.36),
    ([1.36, 1.6, 1.74], 1.36),
])
def test_window_takes_the_least_margin_in_either_order(values, expected):
    window = "at least 1.35, at most 1.75"
    assert results_table.worst(values, window) == expected
    assert results_table.worst(list(reversed(values)), window) == expected


def test_window_beyond_a_limit_is_the_worst():
    assert results_table.worst([1.5, 1.8, 1.4], "at least 1.35, at most 1.75") == 1.8
    assert results_table.worst([1.3, 1.74], "at least 1.35, at most 1.75") == 1.3


def test_limit_without_a_bound_fails():
    with pytest.raises(TableError):
        results_table.worst([1.0, 2.0], "no limit")


def test_missing_or_garbled_input_fails(tmp_path):
    for name in ("table.md", "values.csv"):
        shutil.copy(os.path.join(CASES, name), tmp_path / name)
    (tmp_path / "values.csv").write_text("row,where,value\nresidue,tt,zero\n")
    with pytest.raises(TableError):
        results_table.build(str(tmp_path), "run", ROWS)
    os.remove(tmp_path / "values.csv")
    with pytest.raises(TableError):
        results_table.build(str(tmp_path), "run", ROWS)
    shutil.copy(os.path.join(CASES, "values.csv"), tmp_path / "values.csv")
    (tmp_path / "table.md").write_text("| Row | Limit |\n")
    with pytest.raises(TableError):
        results_table.build(str(tmp_path), "run", ROWS)
    with pytest.raises(TableError):
        results_table.build(CASES, "run", [str(tmp_path / "none.toml")])


def test_escaped_pipes_in_a_row_stay_one_cell():
    text = results_table.build(CASES, "a test run", ROWS)
    assert cells(text, "Largest \\|V_GS\\| of any device (V)") == [
        "at most 3.6", "3.34", "3.05", "3.64", "", "missed"]
