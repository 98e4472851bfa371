import cmath
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def write_real(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def write_complex(path, names, frequencies, vectors):
    header = ["frequency"]
    for name in names:
        header += [name, name]
    rows = []
    for index, frequency in enumerate(frequencies):
        row = [frequency]
        for name in names:
            value = vectors[name][index]
            row += [value.real, value.imag]
        rows.append(row)
    write_real(path, header, rows)


def log_sweep(start, stop, per_decade):
    count = int(round(math.log10(stop / start) * per_decade))
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


# LINEARITY

def test_inl_known_bump():
    # least-squares line through (0,0) (0.5,0.5+d) (1,1) leaves 2d/3 at the middle
    assert measure.inl_pct([0, 0.5, 1], [0, 0.53, 1], 1.0) == pytest.approx(2.0, rel=1e-9)
    assert measure.inl_pct([0, 0.5, 1], [0, 0.53, 1], 2.0) == pytest.approx(1.0, rel=1e-9)


def test_inl_worst_point_in_either_order():
    charges = [0.0, 0.25, 0.5, 0.75, 1.0]
    first = [0.02, 0.25, 0.5, 0.75, 1.0]
    last = [0.0, 0.25, 0.5, 0.75, 1.02]
    assert measure.inl_pct(charges, first, 1.0) == pytest.approx(measure.inl_pct(charges, last, 1.0))
    # the bumped end point keeps 1 - leverage = 0.4 of its 2 % bump
    assert measure.inl_pct(charges, first, 1.0) == pytest.approx(0.8, rel=1e-9)
    assert measure.inl_pct(charges[::-1], first[::-1], 1.0) == pytest.approx(
        measure.inl_pct(charges, first, 1.0))


def test_inl_rejects_falling_and_short():
    with pytest.raises(MeasureError):
        measure.inl_pct([0, 0.5, 1], [1, 0.5, 0], 1.0)
    with pytest.raises(MeasureError):
        measure.inl_pct([0, 1], [0, 1], 1.0)


# LOOP GAIN

def runs_for(a, zo, zl):
    """What the two injections read on a driver of gain -a and output
    impedance zo into a load zl."""
    v_load = 1 / (1 + a + zo / zl)
    v_driver = v_load - 1
    node = 1 / (1 / zl + (1 + a) / zo)
    i_driver = -(a + 1) * node / zo
    return (v_driver, v_load), (i_driver, 1.0)


def test_double_injection_recovers_loaded_gain():
    for a, zo, zl in [(100, 50.0, 200.0), (3 - 2j, 1e3, 10.0), (40j, 5.0, 5e3 - 2e3j)]:
        voltage_run, current_run = runs_for(a, zo, zl)
        gain = measure.loop_gain(([voltage_run[0]], [voltage_run[1]]),
                                 ([current_run[0]], [current_run[1]]))[0]
        assert gain == pytest.approx(a * zl / (zl + zo), rel=1e-9)


def two_pole_gain(frequencies, unity, pole):
    return [unity / (1j * f) / (1 + 1j * f / pole) for f in frequencies]


def test_phase_margin_two_poles():
    frequencies = log_sweep(1e3, 1e9, 50)
    gains = two_pole_gain(frequencies, 1e6 * math.sqrt(2), 1e6)
    margin, crossing = measure.phase_margin(frequencies, gains)
    assert margin == pytest.approx(45.0, abs=0.5)
    assert crossing == pytest.approx(1e6, rel=0.02)
    margin_wide, _ = measure.phase_margin(frequencies, two_pole_gain(frequencies, 1e5, 1e6))
    assert margin_wide == pytest.approx(90 - math.degrees(math.atan(0.1)), abs=0.5)


def test_phase_margin_positive_feedback_is_not_a_margin():
    # the inverted loop's phase at the crossing is +45 degrees, taken as -315
    frequencies = log_sweep(1e3, 1e9, 50)
    gains = [-gain for gain in two_pole_gain(frequencies, 1e6 * math.sqrt(2), 1e6)]
    margin, _ = measure.phase_margin(frequencies, gains)
    assert margin == pytest.approx(-135.0, abs=0.5)


def test_phase_margin_band_pass_loop_takes_the_falling_crossing():
    # below a few kHz another loop holds the node, so the gain rises through 1 first
    poles = (1e5, 1e6, 1e7)

    def gain(f):
        return (1j * f / 1e4) / ((1 + 1j * f / 1e5) * (1 + 1j * f / 1e6) * (1 + 1j * f / 1e7))

    def magnitude_squared(f):
        return (f / 1e4) ** 2 / math.prod(1 + (f / pole) ** 2 for pole in poles)

    frequencies = log_sweep(1e2, 1e10, 100)
    low, high = 2e6, 1e8
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude_squared(middle) > 1 else (low, middle)
    # a zero at the origin gives +90 degrees, each pole takes atan(f / pole)
    expected = 180 + 90 - sum(math.degrees(math.atan(low / pole)) for pole in poles)
    margin, crossing = measure.phase_margin(frequencies, [gain(f) for f in frequencies])
    assert crossing == pytest.approx(low, rel=0.01)
    assert margin == pytest.approx(expected, abs=0.5)
    assert 20 < margin < 70


def test_phase_margin_sharp_resonance_on_a_coarse_grid():
    # differentiator below a Q = 20 pole pair at 1.5 MHz, then a pole at 50 MHz
    def gain(f):
        ratio = f / 1.5e6
        return (1j * f / 1e4) / (1 + 1j * ratio / 20 - ratio ** 2) / (1 + 1j * f / 50e6)

    fine = log_sweep(1e3, 1e10, 2000)
    coarse = log_sweep(1e3, 1e10, 20)
    margin_fine, crossing_fine = measure.phase_margin(fine, [gain(f) for f in fine])
    margin_coarse, crossing_coarse = measure.phase_margin(coarse, [gain(f) for f in coarse])
    assert margin_coarse == pytest.approx(margin_fine, abs=1.0)
    assert 0 < margin_fine < 180
    assert crossing_coarse == pytest.approx(crossing_fine, rel=0.05)


def test_phase_margin_three_poles_with_too_much_gain_is_negative():
    frequencies = log_sweep(1e3, 1e10, 50)
    gains = [100 / (1 + 1j * f / 1e6) ** 3 for f in frequencies]
    margin, _ = measure.phase_margin(frequencies, gains)
    # |T| = 1 where (f/1 MHz)^2 = 100^(2/3) - 1, and there the phase is -3 atan of that root
    root = math.sqrt(100 ** (2 / 3) - 1)
    assert margin == pytest.approx(180 - 3 * math.degrees(math.atan(root)), abs=0.5)
    assert margin < 0


def test_phase_margin_needs_a_crossing():
    frequencies = log_sweep(1e3, 1e6, 10)
    with pytest.raises(MeasureError):
        measure.phase_margin(frequencies, [0.5 + 0j] * len(frequencies))
    with pytest.raises(MeasureError):
        measure.phase_margin(frequencies, [1e3 + 0j] * len(frequencies))


# CORNERS

def test_corner_tau_highpass_and_lowpass():
    frequencies = log_sweep(10, 1e8, 40)
    tau = 20e-6
    highpass = [abs(1j * 2 * math.pi * f * tau / (1 + 1j * 2 * math.pi * f * tau)) for f in frequencies]
    assert measure.corner_tau_us(frequencies, highpass, "highpass") == pytest.approx(20, rel=0.01)
    tau = 10e-6
    lowpass = [abs(3e5 / (1 + 1j * 2 * math.pi * f * tau)) for f in frequencies]
    assert measure.corner_tau_us(frequencies, lowpass, "lowpass") == pytest.approx(10, rel=0.01)


def test_corner_outside_sweep_fails():
    frequencies = log_sweep(1e5, 1e8, 20)
    highpass = [abs(1j * 2 * math.pi * f * 20e-6 / (1 + 1j * 2 * math.pi * f * 20e-6)) for f in frequencies]
    with pytest.raises(MeasureError):
        measure.corner_tau_us(frequencies, highpass, "highpass")


# NOISE

def test_white_noise_plain_and_subtracted():
    period = 25e-9
    frequencies = [index * 1e5 for index in range(1, 40001)]  # to 4 GHz, 100 periods of 1/T
    densities = [10e-9] * len(frequencies)
    plain = measure.integrated_rms(frequencies, densities)
    assert plain == pytest.approx(10e-9 * math.sqrt(4e9 - 1e5), rel=1e-6)
    subtracted = measure.integrated_rms(frequencies, densities, period)
    assert subtracted == pytest.approx(10e-9 * math.sqrt(2 * 4e9), rel=0.01)


def test_subtraction_removes_slow_noise():
    frequencies = log_sweep(1e2, 1e5, 50)
    densities = [1e-6] * len(frequencies)
    assert measure.integrated_rms(frequencies, densities, 25e-9) < 0.01 * measure.integrated_rms(
        frequencies, densities)


def test_noise_rejects_bad_spectra():
    with pytest.raises(MeasureError):
        measure.integrated_rms([1, 2, 3], [1e-9, -1e-9, 1e-9])
    with pytest.raises(MeasureError):
        measure.integrated_rms([1, 3, 2], [1e-9] * 3)


# FILES AND SUBCOMMANDS

def test_read_wrdata_missing_and_garbled(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(str(tmp_path / "absent.txt"))
    path = tmp_path / "garbled.txt"
    path.write_text("frequency v(out)\n1.0e3 0.5\n2.0e3 nan\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(str(path))
    path.write_text("frequency v(out)\n1.0e3 0.5 7\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(str(path))
    path.write_text("frequency v(out)\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(str(path))


def write_loop(folder, loop, a, zo, zl, frequencies):
    voltages = {"vdrv": [], "vload": []}
    currents = {"idrv": [], "iinj": []}
    for f in frequencies:
        (v_driver, v_load), (i_driver, i_injected) = runs_for(a(f), zo, zl)
        voltages["vdrv"].append(complex(v_driver))
        voltages["vload"].append(complex(v_load))
        currents["idrv"].append(complex(i_driver))
        currents["iinj"].append(complex(i_injected))
    write_complex(folder / f"{loop}_v.txt", ["vdrv", "vload"], frequencies, voltages)
    write_complex(folder / f"{loop}_i.txt", ["idrv", "iinj"], frequencies, currents)


def test_stability_subcommand_takes_worst_code_in_either_order(tmp_path):
    frequencies = log_sweep(1e2, 1e10, 40)

    def gain(unity, pole):
        return lambda f: unity / (1j * f) / (1 + 1j * f / pole)

    # zl >> zo, so the loaded gain is a itself
    write_loop(tmp_path, "dcloop", gain(1e5, 1e7), 1.0, 1e9, frequencies)
    write_loop(tmp_path, "servo", gain(1e3, 1e5), 1.0, 1e9, frequencies)
    write_loop(tmp_path, "replica", gain(1e7, 1e9), 1.0, 1e9, frequencies)
    write_loop(tmp_path, "vbi", gain(2e5, 2e5), 1.0, 1e9, frequencies)
    write_loop(tmp_path, "integ0", gain(1e6 * math.sqrt(2), 1e6), 1.0, 1e9, frequencies)
    write_loop(tmp_path, "integ31", gain(1e5, 1e6), 1.0, 1e9, frequencies)
    figures = measure.bench_stability(str(tmp_path))
    assert figures["integ_pm_deg"] == pytest.approx(45, abs=0.5)
    write_loop(tmp_path, "integ0", gain(1e5, 1e6), 1.0, 1e9, frequencies)
    write_loop(tmp_path, "integ31", gain(1e6 * math.sqrt(2), 1e6), 1.0, 1e9, frequencies)
    figures = measure.bench_stability(str(tmp_path))
    assert figures["integ_pm_deg"] == pytest.approx(45, abs=0.5)
    assert figures["dcloop_pm_deg"] == pytest.approx(90 - math.degrees(math.atan(0.01)), abs=0.5)
    # unity gain near 0.786 of the pole: the margin is 90 - atan(0.786)
    assert figures["vbi_pm_deg"] == pytest.approx(51.8, abs=0.5)
    assert figures["vbi_fc_mhz"] == pytest.approx(0.157, rel=0.02)


def test_stability_fast_known_margin_and_missing_file(tmp_path):
    frequencies = log_sweep(1e-1, 1e9, 40)

    # crossing at the pole: 45 degrees at 1 kHz
    write_loop(tmp_path, "servo_fast", lambda f: 1e3 * math.sqrt(2) / (1j * f) / (1 + 1j * f / 1e3),
               1.0, 1e9, frequencies)
    figures = measure.bench_stability_fast(str(tmp_path))
    assert figures["servo_fast_pm_deg"] == pytest.approx(45, abs=0.5)
    assert figures["servo_fast_fc_mhz"] == pytest.approx(1e-3, rel=0.02)

    os.remove(tmp_path / "servo_fast_i.txt")
    with pytest.raises(MeasureError):
        measure.bench_stability_fast(str(tmp_path))
    assert measure.main(["stability_fast", "--dir", str(tmp_path)]) == 1


FAST_CROSSOVER_MIN_MHZ = 0.001  # the servo_fast_crossover row


@pytest.mark.parametrize("unity, passes", [(12e3, True), (9.0, False)])
def test_stability_fast_wrong_state_fails_on_crossover_only(tmp_path, unity, passes):
    frequencies = log_sweep(1e-2, 1e8, 20)

    # the right state crosses near 12 kHz, the wrong one near 9 Hz, both with a wide margin
    write_loop(tmp_path, "servo_fast", lambda f: unity / (1j * f) / (1 + 1j * f / 1e6),
               1.0, 1e9, frequencies)
    figures = measure.bench_stability_fast(str(tmp_path))
    assert figures["servo_fast_fc_mhz"] == pytest.approx(unity / 1e6, rel=0.02)
    assert figures["servo_fast_pm_deg"] == pytest.approx(90 - math.degrees(math.atan(unity / 1e6)), abs=0.5)
    assert figures["servo_fast_pm_deg"] > 60
    assert (figures["servo_fast_fc_mhz"] >= FAST_CROSSOVER_MIN_MHZ) == passes


def write_noise(folder, points, scalars):
    """White spectra of 2 nV (tracking) and 1 nV (holding) per root hertz,
    from 1 MHz in 1 MHz steps."""
    frequencies = [index * 1e6 for index in range(1, points + 1)]
    write_real(folder / "noise_track.txt", ["frequency", "onoise_spectrum"],
               [[f, 2e-9] for f in frequencies])
    write_real(folder / "noise_hold.txt", ["frequency", "onoise_spectrum"],
               [[f, 1e-9] for f in frequencies])
    (folder / "noise_scalars.txt").write_text(scalars)


def test_noise_subcommand_and_missing_scalar(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    write_noise(tmp_path, 4000, "follower_gain = 0.9\nch_f = 2e-12\nadc_f = 4e-12\n")
    figures = measure.bench_noise(str(tmp_path))
    ktc = 1.380649e-23 * 300.15 / 2e-12
    adc_ktc = ktc / 2
    front = 2e-9 * math.sqrt(2 * 4e9)
    follower_squared = (1e-9) ** 2 * 2 * 4e9 - 2 * adc_ktc
    expected = math.sqrt(0.81 * (front ** 2 + 2 * ktc) + follower_squared) * 1e6
    assert figures["noise_uv"] == pytest.approx(expected, rel=0.01)
    assert figures["noise_follower_uv"] == pytest.approx(math.sqrt(follower_squared) * 1e6, rel=0.01)
    assert figures["noise_ktc_uv"] == pytest.approx(0.9 * math.sqrt(2 * ktc) * 1e6, rel=1e-6)
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    assert measure.bench_noise(str(tmp_path))["noise_ktc_uv"] > figures["noise_ktc_uv"]
    monkeypatch.delenv("SIGNOFF_TEMP")
    with pytest.raises(MeasureError):
        measure.bench_noise(str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    (tmp_path / "noise_scalars.txt").write_text("follower_gain = 0.9\nch_f = 2e-12\n")
    with pytest.raises(MeasureError):
        measure.bench_noise(str(tmp_path))
    (tmp_path / "noise_scalars.txt").write_text("follower_gain = 0.9\nch_f: 2e-12\nadc_f = 4e-12\n")
    with pytest.raises(MeasureError):
        measure.bench_noise(str(tmp_path))


def test_noise_takes_the_measured_hold_capacitance(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    write_noise(tmp_path, 4000, "follower_gain = 0.9\nch_f = 1e-12\nadc_f = 4e-12\n")
    small = measure.bench_noise(str(tmp_path))
    assert small["hold_cap_pf"] == pytest.approx(1.0)
    write_noise(tmp_path, 4000, "follower_gain = 0.9\nch_f = 4e-12\nadc_f = 4e-12\n")
    large = measure.bench_noise(str(tmp_path))
    assert large["hold_cap_pf"] == pytest.approx(4.0)
    assert small["noise_ktc_uv"] == pytest.approx(2 * large["noise_ktc_uv"], rel=1e-9)
    for wrong in ("-2e-12", "2e-15", "2"):
        write_noise(tmp_path, 4000, f"follower_gain = 0.9\nch_f = {wrong}\nadc_f = 4e-12\n")
        with pytest.raises(MeasureError):
            measure.bench_noise(str(tmp_path))


def test_noise_below_the_adc_ktc_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    write_noise(tmp_path, 100, "follower_gain = 0.9\nch_f = 2e-12\nadc_f = 2e-12\n")
    with pytest.raises(MeasureError):
        measure.bench_noise(str(tmp_path))


# EDGE

def test_edge_shift_worst_side_in_either_order():
    assert measure.edge_shift_pct([-2e-9, 0.0, 2e-9], [0.99, 1.0, 1.003]) == pytest.approx(1.0)
    assert measure.edge_shift_pct([-2e-9, 0.0, 2e-9], [1.003, 1.0, 0.99]) == pytest.approx(1.0)
    assert measure.edge_shift_pct([-2e-9, 0.0, 2e-9], [0.5, 0.5, 0.51]) == pytest.approx(2.0)


@pytest.mark.parametrize("shifts", [[0.0, 2e-9], [-2e-9, 0.0], [0.0, 1e-9, 2e-9]])
def test_edge_moved_one_way_only_fails(shifts):
    with pytest.raises(MeasureError):
        measure.edge_shift_pct(shifts, [1.0] * len(shifts))


def test_edge_needs_nominal_run(tmp_path):
    with pytest.raises(MeasureError):
        measure.edge_shift_pct([-2e-9, 2e-9], [1.0, 1.0])
    write_real(tmp_path / "edge.txt", ["shifts", "held"], [[-2e-9, 0.99], [0.0, 1.0], [2e-9, 1.0]])
    assert measure.bench_edge(str(tmp_path))["edge_shift_pct"] == pytest.approx(1.0)
    write_real(tmp_path / "edge.txt", ["shifts", "hold"], [[-2e-9, 0.99], [0.0, 1.0], [2e-9, 1.0]])
    with pytest.raises(MeasureError):
        measure.bench_edge(str(tmp_path))


# LOWFREQ

def write_lowfreq(folder, coupling_name="ratio", decay_name="zvo"):
    frequencies = log_sweep(10, 1e8, 40)
    coupling = [abs(1j * 2 * math.pi * f * 50e-6 / (1 + 1j * 2 * math.pi * f * 50e-6))
                for f in frequencies]
    decay = [abs(3e5 / (1 + 1j * 2 * math.pi * f * 10e-6)) for f in frequencies]
    write_real(folder / "coupling.txt", ["frequency", coupling_name],
               [[f, value] for f, value in zip(frequencies, coupling)])
    write_real(folder / "decay.txt", ["frequency", decay_name],
               [[f, value] for f, value in zip(frequencies, decay)])


def test_lowfreq_known_time_constants(tmp_path):
    write_lowfreq(tmp_path)
    figures = measure.bench_lowfreq(str(tmp_path))
    assert figures["coupling_tau_us"] == pytest.approx(50, rel=0.01)
    assert figures["decay_us"] == pytest.approx(10, rel=0.01)


@pytest.mark.parametrize("missing", ["coupling.txt", "decay.txt"])
def test_lowfreq_missing_file_fails(tmp_path, missing):
    write_lowfreq(tmp_path)
    os.remove(tmp_path / missing)
    with pytest.raises(MeasureError):
        measure.bench_lowfreq(str(tmp_path))


@pytest.mark.parametrize("names", [("gain", "zvo"), ("ratio", "zout")])
def test_lowfreq_missing_column_fails(tmp_path, names):
    write_lowfreq(tmp_path, *names)
    with pytest.raises(MeasureError):
        measure.bench_lowfreq(str(tmp_path))
