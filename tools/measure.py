#!/usr/bin/env python3
"""Figures that the Natis benches compute from ngspice's wrdata files.

Each subcommand reads the files that its bench writes into the run folder
($SIGNOFF_DIR, or --dir) and prints "name = value" lines for signoff.
"""
import argparse
import cmath
import math
import os
import sys

BOLTZMANN = 1.380649e-23
CDS_PERIOD = 25e-9


class MeasureError(Exception):
    pass


# WRDATA FILES

def read_wrdata(path):
    """Return the column names and the rows of an ngspice wrdata file
    written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")
    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {' '.join(fields)}")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: not finite: {' '.join(fields)}")
        rows.append(values)
    return names, rows


def real_vectors(path, wanted):
    """Scale and real vectors by name."""
    names, rows = read_wrdata(path)
    scale = [row[0] for row in rows]
    vectors = {}
    for name in wanted:
        if name not in names[1:]:
            raise MeasureError(f"{path}: no vector {name}")
        column = names.index(name)
        vectors[name] = [row[column] for row in rows]
    return scale, vectors


def complex_vectors(path, wanted):
    """Scale and complex vectors by name; ngspice writes each as a pair of
    columns under the same name."""
    names, rows = read_wrdata(path)
    scale = [row[0] for row in rows]
    vectors = {}
    for name in wanted:
        columns = [index for index, each in enumerate(names) if each == name]
        if len(columns) != 2:
            raise MeasureError(f"{path}: vector {name} is not one complex pair")
        real, imaginary = columns
        vectors[name] = [complex(row[real], row[imaginary]) for row in rows]
    return scale, vectors


# LINEARITY

def inl_pct(charges, helds, full_scale):
    """Largest deviation from the least-squares line, in % of full_scale."""
    if len(charges) != len(helds) or len(charges) < 3:
        raise MeasureError("linearity needs three or more points")
    count = len(charges)
    mean_x = sum(charges) / count
    mean_y = sum(helds) / count
    spread = sum((x - mean_x) ** 2 for x in charges)
    if spread == 0:
        raise MeasureError("linearity points share one charge")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(charges, helds)) / spread
    offset = mean_y - slope * mean_x
    if slope <= 0:
        raise MeasureError(f"held value falls with charge (slope {slope:g})")
    worst = max(abs(y - (offset + slope * x)) for x, y in zip(charges, helds))
    return 100.0 * worst / full_scale


# LOOP GAIN

def loop_gain(voltage_run, current_run):
    """Loop gain from Middlebrook's double injection at one break point.

    voltage_run: (v_driver, v_load) with the series source on, where
    v_load = v_driver + injection.
    current_run: (i_driver, i_injected) with the shunt source on, where
    i_driver flows out of the driving side into the break node.
    """
    v_driver, v_load = voltage_run
    i_driver, i_injected = current_run
    gains = []
    for vd, vl, idrv, iinj in zip(v_driver, v_load, i_driver, i_injected):
        if vl == 0 or iinj + idrv == 0:
            raise MeasureError("injection left the break node dead")
        voltage_gain = -vd / vl
        current_gain = -idrv / (iinj + idrv)
        denominator = voltage_gain + current_gain + 2
        if denominator == 0:
            raise MeasureError("loop gain is singular")
        gains.append((voltage_gain * current_gain - 1) / denominator)
    return gains


def phase_margin(frequencies, gains):
    """Phase margin in degrees and the unity-gain frequency, at the highest
    frequency where the loop gain falls through 1. The margin is 180 plus
    the phase there, with the phase taken in (-360, 0]: a loop whose phase
    at the crossing is above 0 (positive feedback) or below -180 gets a
    negative margin."""
    if len(frequencies) != len(gains) or len(frequencies) < 2:
        raise MeasureError("loop gain needs two or more points")
    magnitudes = [abs(gain) for gain in gains]
    if min(magnitudes) == 0:
        raise MeasureError("loop gain is zero somewhere in the sweep")
    falls = [index for index in range(1, len(gains))
             if magnitudes[index] <= 1 < magnitudes[index - 1]]
    if not falls:
        raise MeasureError(f"loop gain never falls through 1 (from {magnitudes[0]:.3g} "
                           f"to {magnitudes[-1]:.3g})")
    index = falls[-1]
    low, high = math.log(magnitudes[index - 1]), math.log(magnitudes[index])
    share = low / (low - high)
    log_f = math.log(frequencies[index - 1]) + share * (
        math.log(frequencies[index]) - math.log(frequencies[index - 1]))
    before = math.degrees(cmath.phase(gains[index - 1]))
    step = math.degrees(cmath.phase(gains[index])) - before
    step -= 360 * round(step / 360)
    phase = before + share * step
    phase -= 360 * math.ceil(phase / 360)
    return 180.0 + phase, math.exp(log_f)


# CORNERS

def corner_tau_us(frequencies, magnitudes, kind):
    """Time constant 1/(2 pi f) at the -3 dB point of a high-pass (the
    lower edge of the pass band) or a low-pass (from the lowest
    frequency), in us."""
    if len(frequencies) != len(magnitudes) or len(frequencies) < 2:
        raise MeasureError("corner needs two or more points")
    if kind == "highpass":
        peak = max(magnitudes)
        target = peak / math.sqrt(2)
        top = magnitudes.index(peak)
        for index in range(top, 0, -1):
            if magnitudes[index - 1] < target <= magnitudes[index]:
                return _tau(frequencies, magnitudes, index - 1, index, target)
        raise MeasureError("high-pass corner lies below the sweep")
    if kind == "lowpass":
        target = magnitudes[0] / math.sqrt(2)
        for index in range(1, len(magnitudes)):
            if magnitudes[index] < target <= magnitudes[index - 1]:
                return _tau(frequencies, magnitudes, index - 1, index, target)
        raise MeasureError("low-pass corner lies above the sweep")
    raise MeasureError(f"unknown corner kind {kind}")


def _tau(frequencies, magnitudes, low, high, target):
    share = (math.log(target) - math.log(magnitudes[low])) / (
        math.log(magnitudes[high]) - math.log(magnitudes[low]))
    log_f = math.log(frequencies[low]) + share * (
        math.log(frequencies[high]) - math.log(frequencies[low]))
    return 1e6 / (2 * math.pi * math.exp(log_f))


# NOISE

def integrated_rms(frequencies, densities, period=None):
    """RMS of a noise density (per root hertz) by the trapezoid rule. With
    a period, the density is first weighted by |1 - exp(-j 2 pi f T)|^2,
    the difference of two samples taken T apart."""
    if len(frequencies) != len(densities) or len(frequencies) < 2:
        raise MeasureError("noise needs two or more points")
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise MeasureError("noise frequencies do not rise")
    powers = []
    for frequency, density in zip(frequencies, densities):
        if density < 0:
            raise MeasureError(f"negative noise density at {frequency:g} Hz")
        weight = 1.0 if period is None else 4 * math.sin(math.pi * frequency * period) ** 2
        powers.append(density ** 2 * weight)
    total = 0.0
    for index in range(1, len(frequencies)):
        total += 0.5 * (powers[index] + powers[index - 1]) * (
            frequencies[index] - frequencies[index - 1])
    return math.sqrt(total)


def ktc_variance(temperature_c, capacitance):
    return BOLTZMANN * (temperature_c + 273.15) / capacitance


# BENCH SUBCOMMANDS

def read_figures(path):
    """name = value lines that a deck echoed into a file."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    figures = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip():
                continue
            parts = line.split("=")
            if len(parts) != 2:
                raise MeasureError(f"{path}:{number}: not name = value: {line.strip()}")
            try:
                figures[parts[0].strip()] = float(parts[1])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()}")
    return figures


def need(figures, name, path):
    if name not in figures:
        raise MeasureError(f"{path}: no {name}")
    return figures[name]


def edge_shift_pct(shifts, helds):
    """Largest change of the held value against the unshifted edge, in %
    of the unshifted value."""
    if 0.0 not in shifts:
        raise MeasureError("no run at the nominal edge")
    if not any(shift < 0 for shift in shifts) or not any(shift > 0 for shift in shifts):
        raise MeasureError("the edge must be moved both earlier and later")
    nominal = helds[shifts.index(0.0)]
    if nominal <= 0:
        raise MeasureError(f"held value {nominal:g} at the nominal edge")
    return max(100.0 * abs(held - nominal) / nominal for held in helds)


def bench_edge(folder):
    path = os.path.join(folder, "edge.txt")
    shifts, vectors = real_vectors(path, ["held"])
    return {"edge_shift_pct": edge_shift_pct(shifts, vectors["held"])}


def loop_margin(folder, loop):
    """Phase margin and crossing of one loop from its two injection files."""
    path_v = os.path.join(folder, f"{loop}_v.txt")
    path_i = os.path.join(folder, f"{loop}_i.txt")
    frequencies, voltages = complex_vectors(path_v, ["vdrv", "vload"])
    frequencies_i, currents = complex_vectors(path_i, ["idrv", "iinj"])
    if frequencies_i != frequencies:
        raise MeasureError(f"{loop}: the two injections used other frequencies")
    gains = loop_gain((voltages["vdrv"], voltages["vload"]),
                      (currents["idrv"], currents["iinj"]))
    try:
        return phase_margin(frequencies, gains)
    except MeasureError as error:
        raise MeasureError(f"{loop} loop: {error}")


def bench_stability(folder):
    figures = {}
    for loop in ("integ0", "integ31", "dcloop", "servo", "replica", "vbi"):
        margin, crossing = loop_margin(folder, loop)
        figures[f"{loop}_pm_deg"] = margin
        figures[f"{loop}_fc_mhz"] = crossing / 1e6
    figures["integ_pm_deg"] = min(figures.pop("integ0_pm_deg"), figures.pop("integ31_pm_deg"))
    figures["dcloop_pm_deg"] = figures.pop("dcloop_pm_deg")

    return figures


def bench_stability_fast(folder):
    margin, crossing = loop_margin(folder, "servo_fast")
    return {"servo_fast_pm_deg": margin, "servo_fast_fc_mhz": crossing / 1e6}


def bench_lowfreq(folder):
    path = os.path.join(folder, "coupling.txt")
    frequencies, vectors = real_vectors(path, ["ratio"])
    coupling = corner_tau_us(frequencies, vectors["ratio"], "highpass")
    path = os.path.join(folder, "decay.txt")
    frequencies, vectors = real_vectors(path, ["zvo"])
    decay = corner_tau_us(frequencies, vectors["zvo"], "lowpass")
    return {"coupling_tau_us": coupling, "decay_us": decay}


def bench_noise(folder):
    """Pedestal-subtracted noise of the held sample: the spectrum at vo
    while tracking, and the spectrum on the ADC's capacitor while holding
    less that capacitor's own kT/C, each weighted by the 25 ns
    subtraction, plus 2 kT/Ch through the follower, with Ch the hold
    node's capacitance that the bench measured."""
    scalars = read_figures(os.path.join(folder, "noise_scalars.txt"))
    path = os.path.join(folder, "noise_track.txt")
    frequencies, track = real_vectors(path, ["onoise_spectrum"])
    path = os.path.join(folder, "noise_hold.txt")
    frequencies_hold, hold = real_vectors(path, ["onoise_spectrum"])
    gain = need(scalars, "follower_gain", "noise_scalars.txt")
    hold_cap = need(scalars, "ch_f", "noise_scalars.txt")
    adc_cap = need(scalars, "adc_f", "noise_scalars.txt")
    if "SIGNOFF_TEMP" not in os.environ:
        raise MeasureError("SIGNOFF_TEMP is not set")
    temperature = float(os.environ["SIGNOFF_TEMP"])
    if not 0.5 < gain < 1.2:
        raise MeasureError(f"follower gain {gain:g} is not a follower's")
    if not 0.5e-12 < hold_cap < 10e-12:
        raise MeasureError(f"hold node capacitance {hold_cap:g} F is not a hold capacitor's")
    ktc = ktc_variance(temperature, hold_cap)
    adc_ktc = ktc_variance(temperature, adc_cap)
    front = integrated_rms(frequencies, track["onoise_spectrum"], CDS_PERIOD)
    sampled = integrated_rms(frequencies_hold, hold["onoise_spectrum"], CDS_PERIOD)
    if sampled ** 2 < 2 * adc_ktc:
        raise MeasureError(f"held noise {sampled:g} V is below the ADC capacitor's own kT/C")
    follower = math.sqrt(sampled ** 2 - 2 * adc_ktc)
    subtracted = math.sqrt(gain ** 2 * (front ** 2 + 2 * ktc) + follower ** 2)
    front_raw = integrated_rms(frequencies, track["onoise_spectrum"])
    sampled_raw = integrated_rms(frequencies_hold, hold["onoise_spectrum"])
    if sampled_raw ** 2 < adc_ktc:
        raise MeasureError(f"raw held noise {sampled_raw:g} V is below the ADC capacitor's own kT/C")
    follower_raw = math.sqrt(sampled_raw ** 2 - adc_ktc)
    raw = math.sqrt(gain ** 2 * (front_raw ** 2 + ktc) + follower_raw ** 2)
    return {"noise_uv": subtracted * 1e6, "noise_raw_uv": raw * 1e6,
            "noise_front_uv": gain * front * 1e6, "noise_follower_uv": follower * 1e6,
            "noise_ktc_uv": gain * math.sqrt(2 * ktc) * 1e6, "hold_cap_pf": hold_cap * 1e12}


BENCHES = {"edge": bench_edge, "stability": bench_stability,
           "stability_fast": bench_stability_fast,
           "lowfreq": bench_lowfreq, "noise": bench_noise}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args(argv)
    try:
        figures = BENCHES[arguments.bench](arguments.dir)
    except MeasureError as error:
        print(f"measure {arguments.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
