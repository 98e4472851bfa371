import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import model  # noqa: E402
from model import ModelError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
TRIANGLE_S = 10e-9


def test_shape_moments_of_the_triangle():
    moments = model.shape_moments()
    assert moments[2] == pytest.approx(4 / (3 * TRIANGLE_S), rel=1e-4)
    assert moments[3] == pytest.approx(2 / TRIANGLE_S ** 2, rel=1e-4)


def test_fit_through_zero_recovers_a_cubic():
    xs = [1.0, 2.0, 3.0, 4.0]
    ys = [2 * x - 0.1 * x ** 2 + 0.01 * x ** 3 for x in xs]
    assert model.fit_through_zero(xs, ys, 3) == pytest.approx([2.0, -0.1, 0.01])
    with pytest.raises(ModelError):
        model.fit_through_zero([1.0, 2.0], [1.0, 2.0], 3)


def test_frontend_curvature_reproduces_the_charges():
    # a pair that compresses: 0.15 of the charge, 2 % less at full scale
    charges = [25e-12, 50e-12, 75e-12, 100e-12]
    transfers = [0.15 * q * (1 - 0.02 * q / 100e-12) for q in charges]
    parameters = model.frontend_parameters(charges, transfers, 0.998, 25.0)
    assert parameters["fe_gain"] == pytest.approx(0.15, rel=1e-6)
    assert parameters["fe_curv2"] < 0
    moments = model.shape_moments()
    # integral of g i (1 + k2 i) over the full-scale triangle
    full = 0.15 * 100e-12 + 0.15 * parameters["fe_curv2"] * 100e-12 ** 2 * moments[2]
    assert full == pytest.approx(transfers[-1], rel=1e-6)
    assert parameters["delayed_gain"] == 0.998 and parameters["sub_ns"] == 25.0
    with pytest.raises(ModelError):
        model.frontend_parameters(charges, [-t for t in transfers], 1.0, 25.0)


def test_feedback_capacitance_and_decay():
    assert model.feedback_capacitance(10e-12, 1.0, 19e-9, 30e-9, 1e3) == pytest.approx(10e-12)
    assert model.feedback_capacitance(10e-12, 0.5, 19e-9, 30e-9, 1e3) == pytest.approx(20e-12)
    # a decay that took some of the step away leaves less Cf than q / step
    decayed = model.feedback_capacitance(10e-12, 1.0, 19e-9, 30e-9, 10e-6)
    assert 0.997 * 10e-12 < decayed < 0.9995 * 10e-12
    with pytest.raises(ModelError):
        model.feedback_capacitance(10e-12, -1.0, 19e-9, 30e-9, 10e-6)


def test_bank_from_single_bits():
    steps = {0: 1.0, 1: 1 / 1.01, 2: 1 / 1.02, 4: 1 / 1.04, 8: 1 / 1.08, 16: 1 / 1.16}
    bank = model.bank_capacitances(steps, 10e-12, 19e-9, 30e-9, 1e3)
    assert bank["cf_base"] == pytest.approx(10e-12)
    assert bank["cf_bit0"] == pytest.approx(0.1e-12)
    assert bank["cf_bit4"] == pytest.approx(1.6e-12)
    swapped = dict(steps)
    swapped[1], swapped[0] = steps[0], steps[1]
    with pytest.raises(ModelError):
        model.bank_capacitances(swapped, 10e-12, 19e-9, 30e-9, 1e3)
    del steps[8]
    with pytest.raises(ModelError):
        model.bank_capacitances(steps, 10e-12, 19e-9, 30e-9, 1e3)


def test_track_hold_line():
    steps = [0.0, 0.4, 0.8, 1.2]
    helds = [1.5 + 0.9 * s for s in steps]
    parameters = model.th_parameters(steps, helds, 0.6, 0.2)
    assert parameters["th_gain"] == pytest.approx(0.9)
    assert parameters["th_curv"] == pytest.approx(0.0, abs=1e-9)
    assert parameters["th_ped"] == pytest.approx(1.5)
    assert parameters["droop_v_per_us"] == pytest.approx(0.2)
    with pytest.raises(ModelError):
        model.th_parameters(steps, [1.5 - 0.9 * s for s in steps], 0.6, 0.0)
    with pytest.raises(ModelError):
        model.th_parameters(steps[1:], helds[1:], 0.6, 0.0)


def test_error_picks_the_worst_point_in_either_order():
    transistor = [(0.02, 0.020), (1.0, 1.000)]
    assert model.model_error_pct(transistor, [(0.02, 0.0202), (1.0, 1.005)]) == \
        pytest.approx((1.0, 0.02))
    assert model.model_error_pct(transistor, [(0.02, 0.0201), (1.0, 0.98)]) == \
        pytest.approx((2.0, 1.0))
    with pytest.raises(ModelError):
        model.model_error_pct(transistor, [(0.02, 0.02)])
    with pytest.raises(ModelError):
        model.model_error_pct(transistor, [(0.03, 0.02), (1.0, 1.0)])
    with pytest.raises(ModelError):
        model.model_error_pct([], [])


def test_parameter_file_round_trip_and_garbage(tmp_path):
    parameters = model.read_parameters(os.path.join(CASES, "model_parameters.txt"))
    assert parameters["cf_bit4"] == pytest.approx(3.2e-12)
    path = tmp_path / "parameters.txt"
    model.write_parameters(str(path), parameters)
    assert model.read_parameters(str(path)) == pytest.approx(parameters)
    with open(os.path.join(CASES, "model_parameters.txt")) as handle:
        path.write_text("# generated\n" + handle.read())
    assert model.read_parameters(str(path)) == pytest.approx(parameters)
    path.write_text("fe_gain 0.15\nfe_curv2 zero\n")
    with pytest.raises(ModelError):
        model.read_parameters(str(path))
    path.write_text("fe_gain 0.15\n")
    with pytest.raises(ModelError):
        model.read_parameters(str(path))
    with pytest.raises(ModelError):
        model.read_parameters(str(tmp_path / "none.txt"))
    with pytest.raises(ModelError):
        model.write_parameters(str(path), {"fe_gain": 0.15})


def test_model_sweep_known_answer(tmp_path):
    # held = th_gain * fe_gain * Q / Cf(code), with no curvature, decay or coupling
    folder = str(tmp_path)
    binary = model.build_model(folder)
    parameters = os.path.join(CASES, "model_parameters.txt")
    points = [(16, 1.0), (0, 1.0), (31, 0.5), (16, 0.0)]
    helds = model.run_model_sweep(folder, binary, parameters, points)
    expected = [0.9 * 0.15 * 100e-12 / 15.2e-12, 0.9 * 0.15 * 100e-12 / 12e-12,
                0.9 * 0.15 * 50e-12 / 18.2e-12, 0.0]
    for (share, held), want in zip(helds, expected):
        assert held == pytest.approx(want, rel=2e-3, abs=1e-5)


def test_model_train_subtracts_each_crossing(tmp_path):
    folder = str(tmp_path)
    binary = model.build_model(folder)
    parameters = os.path.join(CASES, "model_parameters.txt")
    helds = model.run_model_train(folder, binary, parameters, [1.0, 0.0, 0.5, 1.0, 0.0], 16)
    step = 0.9 * 0.15 * 100e-12 / 15.2e-12
    pedestal = helds[1]
    assert pedestal == pytest.approx(1.5, abs=0.01)
    for held, share in zip(helds, [1.0, 0.0, 0.5, 1.0, 0.0]):
        assert held - pedestal == pytest.approx(share * step, rel=3e-3, abs=1e-4)


def test_model_fails_on_a_missing_parameter_file(tmp_path):
    binary = model.build_model(str(tmp_path))
    with pytest.raises(ModelError):
        model.run_model_sweep(str(tmp_path), binary, str(tmp_path / "none.txt"), [(16, 1.0)])


# LONG RUNS

import model_runs  # noqa: E402


def test_train_errors_known_answer():
    shares = [0.0, 1.0, 0.0, 0.5, 0.25, 0.0, 0.0, 0.75, 0.0, 0.0]
    helds = [1.5 + 0.9 * s for s in shares]
    shift, worst, rms, residue = model_runs.train_errors(shares, helds)
    assert shift == pytest.approx(0.0, abs=1e-9) and worst == pytest.approx(0.0, abs=1e-9)
    assert residue == pytest.approx(0.0, abs=1e-9)
    # a baseline that falls 2 mV over the train moves the shift far more than the deviations
    drifting = [h - 0.0002 * k for k, h in enumerate(helds)]
    shift, worst, rms, residue = model_runs.train_errors(shares, drifting)
    assert -0.2 < shift < -0.1
    assert worst < 0.07
    # 9 mV left on the empty crossing after full scale
    helds[2] += 0.009
    shift, worst, rms, residue = model_runs.train_errors(shares, helds)
    assert 0.6 < worst < 1.0 and 0.6 < residue < 1.0
    # the same error on a filled crossing is not a residue
    helds = [1.5 + 0.9 * s for s in shares]
    helds[7] += 0.009
    shift, worst, rms, residue = model_runs.train_errors(shares, helds)
    assert 0.6 < worst < 1.0 and residue < 0.3


def test_train_errors_rejects_bad_input():
    with pytest.raises(ModelError):
        model_runs.train_errors([0.0, 1.0, 0.5], [1.5, 2.4])
    with pytest.raises(ModelError):
        model_runs.train_errors([0.5, 0.5, 0.5], [1.9, 1.9, 1.9])
    with pytest.raises(ModelError):
        model_runs.train_errors([0.0, 0.0, 0.0], [1.5, 1.5, 1.5])


def test_train_is_fixed_by_its_seed():
    first = model_runs.train_shares(1000)
    assert first == model_runs.train_shares(1000)
    filled = sum(1 for share in first if share > 0)
    assert 250 < filled < 350


def test_model_residue_follows_the_delayed_copy(tmp_path):
    folder = str(tmp_path)
    binary = model.build_model(folder)
    assert model.model_residue_pct(folder, binary, os.path.join(CASES, "model_parameters.txt"),
                                   16) == pytest.approx(0.0, abs=0.02)
    # a delayed copy 1 % short leaves 1 % of the crossing held 25 ns later
    with open(os.path.join(CASES, "model_parameters.txt")) as handle:
        text = handle.read().replace("delayed_gain 1", "delayed_gain 0.99")
    short = tmp_path / "short.txt"
    short.write_text(text)
    assert model.model_residue_pct(folder, binary, str(short), 16) == pytest.approx(1.0, abs=0.02)


def test_backend_nodesets_rename_and_leave_out_the_bits():
    text = "\n".join([
        "* Generated by tools/nodeset.py",
        ".nodeset v(xfix.xdut.xcore.xinteg.vdl)=3.169",
        ".nodeset v(xfix.xdut.xcore.vbi)=2.3",
        ".nodeset v(xfix.xdut.vo)=0.64",
        ".nodeset v(xfix.in_d)=2.29",
        ".nodeset v(out)=1.556",
        ".nodeset v(xfix.b3)=0",
        ".nodeset v(xfix.xdut.xcore.xinteg.b3n)=3.17",
        ".nodeset v(xfix.xtrim.xls0.xn)=3.3",
    ])
    lines = model.backend_nodesets(text).splitlines()
    assert lines == [".nodeset v(xinteg.vdl)=3.169", ".nodeset v(vbi)=2.3", ".nodeset v(vo)=0.64",
                     ".nodeset v(in_d)=2.29"]


def test_backend_nodesets_fail_on_garbage_and_on_none():
    with pytest.raises(ModelError):
        model.backend_nodesets(".nodeset v(xfix.xdut.vo)=0.64\n.nodeset v(xfix.xdut.vg 1.5\n")
    with pytest.raises(ModelError):
        model.backend_nodesets("* nothing here\n.nodeset v(out)=1.5\n")
