import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import logic  # noqa: E402
from logic import LogicError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "logic")
FAKE = os.path.join(os.path.dirname(__file__), "cases", "fake_icarus")
RUNNER = os.path.join(os.path.dirname(__file__), "..", "tools", "logic.py")
# The fakes are Python scripts, so the PATH keeps this interpreter's folder.
FAKE_PATH = os.pathsep.join([FAKE, os.path.dirname(sys.executable)])


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# SUMMARY

def test_clean_run():
    assert logic.parse_summary(case("pass.log")) == {"failures": 0, "reset_unknowns": 0}


def test_failures_and_unknowns_are_counted_apart():
    assert logic.parse_summary(case("fail.log")) == {"failures": 2, "reset_unknowns": 1}


@pytest.mark.parametrize("name", ["no_summary.log", "garbled.log", "truncated.log",
                                  "two_summaries.log", "disagrees.log", "no_checks.log"])
def test_bad_logs_fail(name):
    with pytest.raises(LogicError):
        logic.parse_summary(case(name))


def test_empty_log_fails():
    with pytest.raises(LogicError):
        logic.parse_summary("")


# RUNNER

def run_runner(tmp_path, log, path=FAKE_PATH, **extra):
    environment = dict(os.environ, PATH=path, FAKE_VVP_LOG=os.path.join(CASES, log))
    environment.update(extra)
    return subprocess.run([sys.executable, RUNNER, "--work", str(tmp_path)],
                          capture_output=True, text=True, env=environment)


def test_runner_prints_both_figures(tmp_path):
    result = run_runner(tmp_path, "fail.log")
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["failures = 2", "reset_unknowns = 1"]


@pytest.mark.parametrize("extra", [{"FAKE_VVP_EXIT": "1"}, {"FAKE_IVERILOG_FAIL": "1"}])
def test_runner_fails_when_a_tool_fails(tmp_path, extra):
    result = run_runner(tmp_path, "pass.log", **extra)
    assert result.returncode != 0
    assert "failures" not in result.stdout


def test_runner_fails_without_icarus(tmp_path):
    result = run_runner(tmp_path, "pass.log", path=str(tmp_path))
    assert result.returncode != 0
    assert result.stdout == ""


def test_runner_fails_on_a_garbled_summary(tmp_path):
    result = run_runner(tmp_path, "garbled.log")
    assert result.returncode != 0
    assert result.stdout == ""


def rtl_paths():
    return [os.path.join(logic.ROOT, path) for path in logic.RTL]


def test_missing_model_parameters_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", FAKE_PATH)
    with pytest.raises(LogicError, match="none.txt: missing"):
        logic.simulate(rtl_paths(), str(tmp_path), str(tmp_path / "none.txt"))


def test_missing_rtl_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", FAKE_PATH)
    rtl = rtl_paths()
    rtl[-1] = str(tmp_path / "nt_trimchain.sv")
    with pytest.raises(LogicError, match="nt_trimchain.sv: missing"):
        logic.simulate(rtl, str(tmp_path), os.path.join(logic.ROOT, logic.PARAMETERS))


def test_missing_icarus_fails_with_every_file_in_place(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LogicError, match="iverilog is not on PATH"):
        logic.simulate(rtl_paths(), str(tmp_path), os.path.join(logic.ROOT, logic.PARAMETERS))


def test_icarus_compiles_the_bench_model_and_both_rtl_files(tmp_path, monkeypatch):
    commands = []
    monkeypatch.setenv("PATH", FAKE_PATH)
    monkeypatch.setattr(logic, "run", lambda command, log_path: commands.append(command) or "")
    logic.simulate(rtl_paths(), str(tmp_path), os.path.join(logic.ROOT, logic.PARAMETERS))
    compile_command = commands[0]
    assert compile_command[0] == "iverilog"
    assert compile_command[-4:] == ["benches/nt_trimchain_tb.sv", "model/nt_channel_model.sv",
                                    *rtl_paths()]
    assert [os.path.basename(path) for path in rtl_paths()] == ["nt_trimreg.sv", "nt_trimchain.sv"]
    assert commands[1][:3] == ["vvp", "-n", str(tmp_path / "nt_trimchain_tb.vvp")]
