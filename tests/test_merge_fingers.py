import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import merge_fingers  # noqa: E402
from merge_fingers import MergeError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "merge")


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            fields = line.split()
            parameters = dict(field.split("=", 1) for field in fields if "=" in field)
            found[fields[0]] = (fields[1:5], fields[5], parameters)
    return found


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_parallel_fingers_become_one_device_with_areas_on_their_nets():
    text, before, after = merge_fingers.merge(read("fingers.spice"))
    found = devices(text)
    assert (before, after) == (5, 3)
    nodes, model, parameters = found["X0"]
    assert nodes == ["out", "hold", "vss", "out"] and model == "sg13_hv_pmos"
    assert parameters["m"] == "3" and "ng" not in parameters
    assert parameters["w"] == "8u" and parameters["l"] == "0.5u"
    # X1 is drawn with drain and source swapped: its source side (as) lies on out
    assert float(parameters["ad"]) == pytest.approx((1 + 5 + 7) / 3 * 1e-12)
    assert float(parameters["as"]) == pytest.approx((2 + 3 + 11) / 3 * 1e-12)
    assert float(parameters["pd"]) == pytest.approx((4 + 20 + 28) / 3 * 1e-6)
    assert float(parameters["ps"]) == pytest.approx((8 + 12 + 44) / 3 * 1e-6)


def test_other_widths_lengths_and_elements_are_kept_apart():
    text, _, _ = merge_fingers.merge(read("fingers.spice"))
    found = devices(text)
    assert set(found) == {"X0", "X3", "X4", "X5"}
    assert found["X3"][2]["m"] == "1" and found["X3"][2]["w"] == "5u"
    assert found["X4"][2]["w"] == "4u" and found["X4"][2]["m"] == "1"
    assert "X5 hold vss cap_cmim l=36.5u w=36.5u" in text
    assert "Cw0 hold out 2e-15" in text


def test_garbled_and_continued_lines_fail():
    with pytest.raises(MergeError):
        merge_fingers.merge(read("garbled.spice"))
    with pytest.raises(MergeError):
        merge_fingers.merge(read("continued.spice"))


def test_missing_file_or_no_device_fails(tmp_path):
    assert merge_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt cell a\nR1 a 0 1k\n.ends cell\n")
    assert merge_fingers.main([str(empty), str(tmp_path / "out.spice")]) == 1
