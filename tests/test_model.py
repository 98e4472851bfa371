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


# DESIGN LAW, SETTLING AND LOOP

def test_cnom_fits_the_design_law():
    capacitances = {code: 14.4e-12 * (0.8 + 0.4 * code / 31) for code in (0, 1, 2, 4, 8, 16)}
    assert model.nominal_capacitance(capacitances) == pytest.approx(14.4e-12, rel=1e-9)
    doubled = {code: 14.4e-12 * (0.8 + 0.8 * code / 31) for code in capacitances}
    assert model.nominal_capacitance(doubled) > 1.05 * 14.4e-12
    with pytest.raises(ModelError):
        model.nominal_capacitance({})
    with pytest.raises(ModelError):
        model.nominal_capacitance({0: -1e-12, 16: -1e-12})
    steps = {code: 1.0 / (0.8 + 0.4 * code / 31) for code in (0, 1, 2, 4, 8, 16)}
    bank = model.bank_capacitances(steps, 10e-12, 19e-9, 30e-9, 1e3)
    assert bank["cnom"] == pytest.approx(10e-12, rel=1e-6)


def synthetic_frontend(fast, late, settle_s, delayed_gain=1.0004, sub_ns=24.8):
    """Current into vg for a crossing whose delayed copy settles as the model has it."""
    dt = 10e-12
    area = model.BASE_S / 2
    arrival = model.DIRECT_ARRIVAL_S + sub_ns * 1e-9
    times, currents, settled = [], [], 0.0
    for k in range(40000):
        time = k * dt
        delayed = model.triangle(time - arrival) / area
        settled += dt * (delayed - settled) / settle_s
        current = model.triangle(time - model.DIRECT_ARRIVAL_S) / area - delayed_gain * delayed
        currents.append(current + fast * (delayed - settled) + late * settled)
        times.append(time)
    return times, currents


def test_frontend_settling_known_answer():
    times, currents = synthetic_frontend(0.02, -0.0005, 7e-9)
    result = model.frontend_settling(times, currents, 1.0004, 24.8, 1e9)
    assert result["fe_late"] == pytest.approx(-0.0005, rel=0.02)
    assert result["fe_settle_ns"] == pytest.approx(7.0, rel=0.05)
    assert result["fe_fast"] == pytest.approx(0.02, rel=0.05)
    times, currents = synthetic_frontend(0.02, 0.0005, 7e-9)
    assert model.frontend_settling(times, currents, 1.0004, 24.8, 1e9)["fe_late"] == \
        pytest.approx(0.0005, rel=0.02)


def test_frontend_settling_rejects_bad_runs():
    times, currents = synthetic_frontend(0.02, -0.0005, 7e-9)
    with pytest.raises(ModelError):
        model.frontend_settling(times[:20000], currents[:20000], 1.0004, 24.8, 1e9)
    with pytest.raises(ModelError):
        model.frontend_settling(times, [-c for c in currents], 1.0004, 24.8, 1e9)
    with pytest.raises(ModelError):
        model.frontend_settling(times, currents[:-1], 1.0004, 24.8, 1e9)
    with pytest.raises(ModelError):
        model.frontend_settling(times, [0.0] * len(times), 1.0004, 24.8, 1e9)


def synthetic_loop(lag_s, knee_v, decay_s=10e-6, stop_s=1.2e-6):
    """vo around an ideal charge pair, 1 V for 25 ns, with the model's loop."""
    dt = 20e-12
    times, levels = [], []
    lag1 = lag2 = removed = 0.0
    for k in range(int(stop_s / dt)):
        time = k * dt
        pair = min(max((time - 9e-9) / 10e-9, 0.0), 1.0) - min(max((time - 34e-9) / 10e-9, 0.0), 1.0)
        excursion = pair + removed
        lag1 += dt * (excursion / (1 + abs(excursion) / knee_v) - lag1) / lag_s
        lag2 += dt * (lag1 - lag2) / lag_s
        removed -= dt * lag2 / decay_s
        times.append(time)
        levels.append(0.64 + excursion)
    return times, levels


def test_dcloop_response_known_answer():
    times, levels = synthetic_loop(50e-9, 2.0)
    result = model.dcloop_response(times, levels, 10e-6)
    assert result["dcloop_lag_ns"] == pytest.approx(50.0, rel=0.1)
    assert result["dcloop_knee_v"] == pytest.approx(2.0, rel=0.1)
    times, levels = synthetic_loop(50e-9, 1e9)
    assert model.dcloop_response(times, levels, 10e-6)["dcloop_knee_v"] > 100


def test_dcloop_response_rejects_bad_runs():
    times, levels = synthetic_loop(50e-9, 2.0)
    with pytest.raises(ModelError):
        model.dcloop_response(times[:20000], levels[:20000], 10e-6)
    with pytest.raises(ModelError):
        model.dcloop_response(times, [1.28 - level for level in levels], 10e-6)
    with pytest.raises(ModelError):
        model.dcloop_response(times, levels[:-1], 10e-6)
    # a loop that takes more than twice what its decay allows
    with pytest.raises(ModelError):
        model.dcloop_response(times, levels, 25e-6)


def test_tail_pct_known_answer_and_gaps():
    rows = [(-1, 1.5), (0, 2.5), (25, 1.502), (1000, 1.497), (5000, 1.4985)]
    assert model.tail_pct(rows) == pytest.approx({25.0: 0.2, 1000.0: -0.3, 5000.0: -0.15})
    with pytest.raises(ModelError):
        model.tail_pct(rows[1:])
    with pytest.raises(ModelError):
        model.tail_pct(rows[:-1])
    with pytest.raises(ModelError):
        model.tail_pct([(-1, 2.5), (0, 1.5)] + rows[2:])


def parameters_with(tmp_path, **changes):
    parameters = model.read_parameters(os.path.join(CASES, "model_parameters.txt"))
    parameters.update(changes)
    path = tmp_path / "parameters.txt"
    model.write_parameters(str(path), parameters)
    return str(path)


def test_model_tail_known_answers(tmp_path):
    folder = str(tmp_path)
    binary = model.build_model(folder)
    quiet = model.run_model_tail(folder, binary, os.path.join(CASES, "model_parameters.txt"), 16)
    assert all(abs(value) < 0.01 for value in quiet.values())
    # 1 % of the crossing arrives late and stays, as no loop or coupling takes it away
    late = model.run_model_tail(folder, binary, parameters_with(tmp_path, fe_late=-0.01), 16)
    assert late == pytest.approx({25.0: -1.0, 1000.0: -1.0, 5000.0: -1.0}, abs=0.05)
    # a fast loop of 10 us at code 16 takes 25 ns of the crossing, then lets it decay
    loop = model.run_model_tail(folder, binary, parameters_with(tmp_path, dcloop_gm=15.2e-12 / 10e-6),
                                16)
    assert loop[1000.0] == pytest.approx(-0.25 * 0.905, rel=0.08)
    assert loop[5000.0] == pytest.approx(-0.25 * 0.607, rel=0.08)


def test_model_decay_follows_the_code(tmp_path):
    # Cf(31) / Cf(0) = 18.2 / 12, so the loop takes that much less at code 31
    folder = str(tmp_path)
    binary = model.build_model(folder)
    path = parameters_with(tmp_path, dcloop_gm=1.5e-6)
    low = model.run_model_tail(folder, binary, path, 0)[5000.0]
    high = model.run_model_tail(folder, binary, path, 31)[5000.0]
    assert low / high == pytest.approx(18.2 / 12 * 2.718281828 ** (-5e-6 * 1.5e-6 * (1 / 12e-12 - 1 / 18.2e-12)),
                                       rel=0.05)


def test_model_rejects_a_lag_below_its_step(tmp_path):
    binary = model.build_model(str(tmp_path))
    with pytest.raises(ModelError):
        model.run_model_tail(str(tmp_path), binary, parameters_with(tmp_path, dcloop_lag_ns=0.01), 16)
