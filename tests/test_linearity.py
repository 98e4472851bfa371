import os
import sys

import pytest

TOOLS = os.path.join(os.path.dirname(__file__), "..", "tools")
sys.path.insert(0, TOOLS)
import linearity  # noqa: E402
import measure  # noqa: E402

FAKE = os.path.join(os.path.dirname(__file__), "cases", "fake_ngspice")


@pytest.fixture
def bench(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", FAKE + os.pathsep + os.environ["PATH"])
    for name, value in (("SIGNOFF_HEADER", "header.sp"), ("SIGNOFF_NETLIST", "netlist.sp"),
                        ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_VDD", "3.3")):
        monkeypatch.setenv(name, value)
    for name in ("FAKE_FAIL", "FAKE_GARBLE", "FAKE_BOW"):
        monkeypatch.delenv(name, raising=False)
    return tmp_path


def figures(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.strip().splitlines())}


def run(capsys):
    assert linearity.main([]) == 0
    return figures(capsys.readouterr().out)


def test_sweeps_at_the_trimmed_code(bench, monkeypatch, capsys):
    # 11 mV/pC at mid code calls for code 24, which brings the span to 1 V
    monkeypatch.setenv("FAKE_GAIN", "11")
    result = run(capsys)
    assert result["code"] == 24
    assert result["held_span_v"] == pytest.approx(0.98 * 1.0, abs=0.01)
    assert (bench / "linearity_code24.txt").is_file()
    monkeypatch.setenv("FAKE_GAIN", "9")
    assert run(capsys)["code"] == 8


def test_bow_of_10_mv_reads_as_its_deviation(bench, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_GAIN", "10")
    monkeypatch.setenv("FAKE_BOW", "0.01")
    result = run(capsys)
    charges = list(linearity.SHARES)
    helds = [charge + 0.04 * charge * (1 - charge) for charge in charges]
    assert result["inl_pct"] == pytest.approx(measure.inl_pct(charges, helds, 1.0), rel=1e-3)
    assert 0.4 < result["inl_pct"] < 0.7
    monkeypatch.setenv("FAKE_BOW", "0")
    assert run(capsys)["inl_pct"] == pytest.approx(0, abs=1e-6)


def test_failed_or_garbled_simulation_fails(bench, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_GAIN", "10")
    monkeypatch.setenv("FAKE_FAIL", "1")
    assert linearity.main([]) == 1
    monkeypatch.delenv("FAKE_FAIL")
    monkeypatch.setenv("FAKE_GARBLE", "1")
    assert linearity.main([]) == 1


def test_fails_without_signoff_environment(bench, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR")
    assert linearity.main([]) == 1
