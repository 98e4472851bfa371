#!/usr/bin/env python3
"""Real-number model of the Natis channel against its transistors.

Block simulations at the signoff corner give the model's parameters. The
trim procedure picks the code on the transistors, then the linearity
charges are run at that code on the model in Icarus and on the transistors,
and the largest difference of held amplitude is printed in % of the
transistors' value. One full-scale crossing with the clock stopped is then
run on both, and out is printed 25 ns, 1 us and 5 us after its sampling
instant. Runs as a signoff command bench.
"""
import argparse
import os
import re
import subprocess
import sys

import measure
import trim

SHARES = (0.02, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0)
FRONTEND_SHARES = (0.25, 0.5, 0.75, 1.0)
BANK_CODES = (0, 1, 2, 4, 8, 16)
BACKEND_SHARES = (0.0, 0.4, 0.8, 1.2)
FULL_SCALE_A = 20e-3
RISE_S = 3e-9
BASE_S = 10e-9
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL_SOURCES = ("model/nt_channel_model.sv", "model/nt_model_tb.sv")
CHANNEL_NODESETS = os.path.join(ROOT, "benches", "parts", "nodeset.spice")
CHANNEL_PREFIXES = ("xfix.xdut.xcore.", "xfix.xdut.", "xfix.")
PARAMETERS = ("fe_gain", "fe_curv2", "fe_curv3", "delayed_gain", "sub_ns", "fe_fast", "fe_late",
              "fe_settle_ns", "coupling_us", "dcloop_gm", "dcloop_lag_ns", "dcloop_knee_v",
              "cf_base", "cf_bit0", "cf_bit1", "cf_bit2", "cf_bit3", "cf_bit4", "cnom",
              "vo_rest", "th_gain", "th_curv", "th_ped", "droop_v_per_us")
TAIL_DELAYS_NS = (25.0, 1000.0, 5000.0)
TAIL_NAMES = {25.0: "25ns", 1000.0: "1us", 5000.0: "5us"}
DIRECT_ARRIVAL_S = 9e-9          # block decks, as in the model testbench
NEXT_SAMPLE_S = 53e-9            # the sampling edge after the crossing's own
TWO_POLE_HALF = 1.678            # 1 - (1 + u) exp(-u) = 1/2


class ModelError(Exception):
    pass


# STARTING GUESSES

def backend_nodesets(text):
    """The channel's nodesets renamed for the backend deck, which places the blocks at its top
    level. The trim bits and their buffers are left out, because the deck steps the code."""
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.startswith("*"):
            continue
        match = re.fullmatch(r"\.nodeset v\(([^()\s]+)\)=(\S+)", line.strip())
        if not match:
            raise ModelError(f"nodesets, line {number}: not '.nodeset v(node)=value': {line.strip()}")
        name, value = match.groups()
        prefix = next((prefix for prefix in CHANNEL_PREFIXES if name.startswith(prefix)), None)
        if prefix is None:
            continue
        name = name[len(prefix):]
        if re.fullmatch(r"b[0-4]", name) or re.match(r"xinteg\.b[0-4]", name) or name.startswith("xtrim."):
            continue
        lines.append(f".nodeset v({name})={value}")
    if not lines:
        raise ModelError("nodesets: none for the channel")
    return "\n".join(lines) + "\n"


# PULSE SHAPE

def triangle(time):
    """The board's crossing at one termination, peak 1, in seconds."""
    if time < 0 or time > BASE_S:
        return 0.0
    if time <= RISE_S:
        return time / RISE_S
    return (BASE_S - time) / (BASE_S - RISE_S)


def shape_moments(steps=20000):
    """Integrals of the triangle's square and cube over its integral's
    square and cube, so that a charge Q of this shape has
    integral(i^n) = Q^n * moment[n]."""
    dt = BASE_S / steps
    samples = [triangle((k + 0.5) * dt) for k in range(steps)]
    area = sum(samples) * dt
    return {n: sum(s ** n for s in samples) * dt / area ** n for n in (2, 3)}


# FITS

def solve(matrix, vector):
    """Gaussian elimination with partial pivoting."""
    size = len(vector)
    rows = [list(matrix[k]) + [vector[k]] for k in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda k: abs(rows[k][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise ModelError("singular fit")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for k in range(column + 1, size):
            factor = rows[k][column] / rows[column][column]
            rows[k] = [a - factor * b for a, b in zip(rows[k], rows[column])]
    result = [0.0] * size
    for k in reversed(range(size)):
        result[k] = (rows[k][size] - sum(rows[k][j] * result[j] for j in range(k + 1, size))) \
            / rows[k][k]
    return result


def fit_through_zero(xs, ys, order):
    """Least-squares y = a1 x + ... + a_order x^order."""
    if len(xs) != len(ys) or len(xs) < order:
        raise ModelError(f"{len(xs)} points for a fit of order {order}")
    normal = [[sum(x ** (i + j + 2) for x in xs) for j in range(order)] for i in range(order)]
    right = [sum(y * x ** (i + 1) for x, y in zip(xs, ys)) for i in range(order)]
    return solve(normal, right)


def frontend_parameters(charges, transfers, delayed_ratio, delay_ns):
    """The pair's instantaneous transfer i_vg = g i (1 + k2 i + k3 i^2)
    from the charge it passes at several charges of the board's shape."""
    a1, a2, a3 = fit_through_zero(charges, transfers, 3)
    if a1 <= 0:
        raise ModelError(f"front end passes no charge (gain {a1:g})")
    moments = shape_moments()
    return {"fe_gain": a1, "fe_curv2": a2 / (a1 * moments[2]),
            "fe_curv3": a3 / (a1 * moments[3]), "delayed_gain": delayed_ratio,
            "sub_ns": delay_ns}


def feedback_capacitance(charge, step_v, pulse_end_s, read_s, decay_s):
    """Cf from the step that a charge of the board's shape makes, with the
    DC loop's decay until the step is read taken out."""
    if step_v <= 0:
        raise ModelError(f"vo did not rise ({step_v:g} V)")
    steps = 2000
    dt = BASE_S / steps
    start = pulse_end_s - BASE_S
    weights = [triangle((k + 0.5) * dt) for k in range(steps)]
    area = sum(weights) * dt
    kept = sum(w * dt * pow(2.718281828459045, -(read_s - start - (k + 0.5) * dt) / decay_s)
               for k, w in enumerate(weights)) / area
    return charge * kept / step_v


def bank_capacitances(steps, charge, pulse_end_s, read_s, decay_s):
    """cf_base and cf_bit0..4 from the steps at code 0 and each single bit."""
    wanted = (0, 1, 2, 4, 8, 16)
    missing = [code for code in wanted if code not in steps]
    if missing:
        raise ModelError(f"no integrator step at codes {missing}")
    capacitance = {code: feedback_capacitance(charge, steps[code], pulse_end_s, read_s, decay_s)
                   for code in wanted}
    result = {"cf_base": capacitance[0]}
    for bit in range(5):
        added = capacitance[1 << bit] - capacitance[0]
        if added <= 0:
            raise ModelError(f"bit {bit} adds no capacitance ({added:g} F)")
        result[f"cf_bit{bit}"] = added
    result["cnom"] = nominal_capacitance(capacitance)
    return result


def nominal_capacitance(capacitances):
    """cnom of the design law Cf(code) = cnom (0.8 + 0.4 code / 31), least
    squares over the measured codes."""
    if not capacitances:
        raise ModelError("no capacitance to fit cnom to")
    laws = {code: 0.8 + 0.4 * code / 31 for code in capacitances}
    cnom = sum(capacitances[code] * laws[code] for code in capacitances) \
        / sum(law ** 2 for law in laws.values())
    if cnom <= 0:
        raise ModelError(f"cnom of {cnom:g} F")
    return cnom


def interpolate(times, values, time):
    if time < times[0] or time > times[-1]:
        raise ModelError(f"{time:g} s is outside the run ({times[0]:g} to {times[-1]:g} s)")
    for k in range(1, len(times)):
        if times[k] >= time:
            span = times[k] - times[k - 1]
            share = (time - times[k - 1]) / span if span > 0 else 1.0
            return values[k - 1] + share * (values[k] - values[k - 1])
    return values[-1]


def frontend_settling(times, currents, delayed_gain, sub_ns, coupling_us):
    """fe_fast, fe_late and fe_settle_ns from the current into vg of one
    full-scale crossing and its delayed copy, with vg held.

    The share of the direct charge still in vg, less what the subtraction
    and the coupling already leave in the model, is the settling. Its mean
    over the last 100 ns is fe_late, its area above that gives the time
    constant, and fe_fast is set so that the model's settling on its own
    delayed triangle matches the share at the next sampling edge."""
    if len(times) != len(currents) or len(times) < 10:
        raise ModelError("front-end tail: too few points")
    if times[-1] < NEXT_SAMPLE_S + 200e-9:
        raise ModelError(f"front-end tail: the run ends at {times[-1]:g} s")
    baseline = interpolate(times, currents, 4e-9)
    charge = [0.0]
    for k in range(1, len(times)):
        charge.append(charge[-1] + 0.5 * (currents[k] + currents[k - 1] - 2 * baseline)
                      * (times[k] - times[k - 1]))
    direct = interpolate(times, charge, 31.5e-9)
    if direct <= 0:
        raise ModelError(f"front-end tail: the direct crossing passes {direct:g} C")
    own = -(delayed_gain - 1.0) - sub_ns * 1e-3 / coupling_us
    extra = [q / direct - own for q in charge]

    end = times[-1]
    window = [(t, e) for t, e in zip(times, extra) if t >= end - 100e-9]
    late = sum((window[k][0] - window[k - 1][0]) * (window[k][1] + window[k - 1][1]) / 2
               for k in range(1, len(window))) / (window[-1][0] - window[0][0])
    at_next = interpolate(times, extra, NEXT_SAMPLE_S)
    area = 0.0
    for k in range(1, len(times)):
        if times[k - 1] >= NEXT_SAMPLE_S:
            area += (times[k] - times[k - 1]) * ((extra[k] + extra[k - 1]) / 2 - late)
    if (at_next - late) == 0 or area / (at_next - late) <= 0:
        raise ModelError("front-end tail: no settling after the next sampling edge")
    settle = area / (at_next - late)

    # the model's own settling on the delayed triangle, up to the next edge
    dt = 10e-12
    arrival = DIRECT_ARRIVAL_S + sub_ns * 1e-9
    area_triangle = BASE_S / 2
    through, held, lagged = 0.0, 0.0, 0.0
    for k in range(int(round(NEXT_SAMPLE_S / dt))):
        shape = triangle(k * dt - arrival) / area_triangle
        lagged += dt * (shape - lagged) / settle
        through += shape * dt
        held += lagged * dt
    fast = (at_next - late * held) / (through - held)
    return {"fe_fast": fast, "fe_late": late, "fe_settle_ns": settle * 1e9}


def dcloop_response(times, levels, decay_s):
    """dcloop_lag_ns and dcloop_knee_v from vo around an ideal charge pair
    that holds vo up for 25 ns at code 16.

    The charge that the loop takes after the pair, scaled by what a linear
    loop of the same decay would take, settles below 1. The knee that
    gives the same share on the recorded excursion is dcloop_knee_v, and
    the time to half of it sets the two poles."""
    if len(times) != len(levels) or len(times) < 10:
        raise ModelError("loop pair: too few points")
    if times[-1] < 600e-9:
        raise ModelError(f"loop pair: the run ends at {times[-1]:g} s")
    rest = interpolate(times, levels, 5e-9)
    excursion = [level - rest for level in levels]
    pairs = [(times[k - 1], times[k], excursion[k - 1], excursion[k]) for k in range(1, len(times))
             if times[k - 1] >= 5e-9 and times[k] <= 50e-9]
    area = sum((t1 - t0) * (x0 + x1) / 2 for t0, t1, x0, x1 in pairs)
    if area <= 0:
        raise ModelError(f"loop pair: vo did not rise ({area:g} V s)")
    centre = sum((t1 - t0) * (x0 + x1) / 2 * (t0 + t1) / 2 for t0, t1, x0, x1 in pairs) / area
    taken = [(t, -x * pow(2.718281828459045, (t - centre) / decay_s) * decay_s / area)
             for t, x in zip(times, excursion) if t >= 50e-9]
    settled = [share for t, share in taken if t >= times[-1] - 200e-9]
    plateau = sum(settled) / len(settled)
    if not 0.05 < plateau < 1.2:
        raise ModelError(f"loop pair: the loop took {plateau:g} of a linear loop's charge")

    def compressed(knee):
        return sum((t1 - t0) * (x0 / (1 + abs(x0) / knee) + x1 / (1 + abs(x1) / knee)) / 2
                   for t0, t1, x0, x1 in pairs) / area

    if plateau >= compressed(1e6):
        knee = 1e6
    else:
        low, high = 1e-3, 1e6
        for _ in range(100):
            middle = (low * high) ** 0.5
            if compressed(middle) < plateau:
                low = middle
            else:
                high = middle
        knee = (low * high) ** 0.5
    half = next((t for t, share in taken if share >= plateau / 2), None)
    if half is None or half <= centre:
        raise ModelError("loop pair: the loop never took half its charge")
    return {"dcloop_lag_ns": (half - centre) / TWO_POLE_HALF * 1e9, "dcloop_knee_v": knee}


def tail_pct(rows):
    """out after a crossing in % of the crossing, from (delay, out) rows in
    which delay -1 is before the crossing and 0 the sampling instant."""
    levels = dict(rows)
    if -1 not in levels or 0 not in levels:
        raise ModelError("tail: no level before the crossing or at its sampling instant")
    full = levels[0] - levels[-1]
    if full <= 0:
        raise ModelError(f"tail: out rose {full:g} V for a full-scale crossing")
    missing = [delay for delay in TAIL_DELAYS_NS if delay not in levels]
    if missing:
        raise ModelError(f"tail: no level at {missing} ns")
    return {delay: 100.0 * (levels[delay] - levels[-1]) / full for delay in TAIL_DELAYS_NS}


def th_parameters(steps_v, helds_v, vo_rest, droop_v_per_us):
    """out = th_ped + th_gain d + th_curv d^2 with d = vo - vo_rest."""
    if len(steps_v) != len(helds_v) or steps_v[0] != 0:
        raise ModelError("the track-and-hold sweep must start at zero")
    rises = [held - helds_v[0] for held in helds_v]
    gain, curvature = fit_through_zero(steps_v[1:], rises[1:], 2)
    if gain <= 0:
        raise ModelError(f"out does not follow vo (gain {gain:g})")
    return {"vo_rest": vo_rest, "th_gain": gain, "th_curv": curvature,
            "th_ped": helds_v[0], "droop_v_per_us": droop_v_per_us}


def model_error_pct(transistor, model):
    """Largest |model - transistors| in % of the transistors' held amplitude,
    and the share where it falls. Both are (share, held) lists."""
    if not transistor or len(transistor) != len(model):
        raise ModelError(f"{len(transistor)} transistor points against {len(model)} model points")
    worst, where = -1.0, None
    for (share_t, held_t), (share_m, held_m) in zip(transistor, model):
        if abs(share_t - share_m) > 1e-6:
            raise ModelError(f"points differ: {share_t:g} against {share_m:g}")
        if held_t <= 0:
            raise ModelError(f"transistor held amplitude {held_t:g} V at {share_t:g}")
        error = 100.0 * abs(held_m - held_t) / held_t
        if error > worst:
            worst, where = error, share_t
    return worst, where


# FILES

def write_parameters(path, parameters):
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise ModelError(f"parameters missing: {' '.join(missing)}")
    with open(path, "w") as handle:
        for name in PARAMETERS:
            handle.write(f"{name} {parameters[name]:.9g}\n")


def read_parameters(path):
    if not os.path.isfile(path):
        raise ModelError(f"{path}: missing")
    parameters = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if line.startswith("#"):
                continue
            fields = line.split()
            if len(fields) != 2 or fields[0] not in PARAMETERS:
                raise ModelError(f"{path}:{number}: not a parameter line")
            try:
                parameters[fields[0]] = float(fields[1])
            except ValueError:
                raise ModelError(f"{path}:{number}: not a number")
    if set(parameters) != set(PARAMETERS):
        raise ModelError(f"{path}: parameters missing")
    return parameters


def read_table(path, header):
    """Rows of a whitespace table whose first line is `header`."""
    if not os.path.isfile(path):
        raise ModelError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0] != header:
        raise ModelError(f"{path}: header is not '{' '.join(header)}'")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise ModelError(f"{path}:{number}: expected {len(header)} fields")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ModelError(f"{path}:{number}: not a number")
    return rows


# MODEL IN ICARUS

def build_model(folder):
    folder = os.path.abspath(folder)
    binary = os.path.join(folder, "nt_model.vvp")
    sources = [os.path.join(ROOT, source) for source in MODEL_SOURCES]
    run(["iverilog", "-g2012", "-o", binary] + sources, folder, "iverilog")
    return binary


def run(command, folder, name):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError(f"{command[0]} is not installed")
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    text = result.stdout + result.stderr
    bad = [line for line in text.splitlines()
           if line.lower().startswith(("error", "fatal")) or "FATAL" in line or "ERROR" in line]
    if result.returncode != 0 or bad:
        raise ModelError(f"{name} failed: {bad[:3] or result.returncode}")
    return text


def run_model(folder, binary, parameters_path, name, lines, options, columns, expected):
    """The expected number of rows of the model testbench's results for one
    stimulus file, in one of its modes (options such as +train and +code=16)."""
    folder = os.path.abspath(folder)
    parameters_path = os.path.abspath(parameters_path)
    stimulus = os.path.join(folder, f"{name}_stimulus.txt")
    results = os.path.join(folder, f"{name}_results.txt")
    with open(stimulus, "w") as handle:
        handle.writelines(f"{line}\n" for line in lines)
    if os.path.exists(results):
        os.remove(results)
    run(["vvp", "-n", binary, f"+params={parameters_path}", f"+stimulus={stimulus}",
         f"+results={results}", *options], folder, name)
    rows = read_table(results, columns)
    if len(rows) != expected:
        raise ModelError(f"{results}: {len(rows)} rows, expected {expected}")
    return rows


def run_model_sweep(folder, binary, parameters_path, points, name="model_sweep"):
    """Held amplitudes of (code, share) single crossings on the model."""
    rows = run_model(folder, binary, parameters_path, name,
                     [f"{code} {share:.6f}" for code, share in points], [],
                     ["code", "share", "held"], len(points))
    return [(share, held) for _, share, held in rows]


def run_model_train(folder, binary, parameters_path, shares, code, name="model_train"):
    """Held values of a train of crossings, one each 25 ns."""
    rows = run_model(folder, binary, parameters_path, name, [f"{share:.6f}" for share in shares],
                     ["+train", f"+code={code}"], ["share", "held"], len(shares))
    return [held for _, held in rows]


def run_model_tail(folder, binary, parameters_path, code, name="model_tail"):
    """The model's out after one full-scale crossing with the clock stopped,
    in % of the crossing, at each of TAIL_DELAYS_NS."""
    rows = run_model(folder, binary, parameters_path, name,
                     [f"{delay:g}" for delay in TAIL_DELAYS_NS], ["+tail", f"+code={code}"],
                     ["delay", "out"], len(TAIL_DELAYS_NS) + 2)
    return tail_pct([tuple(row) for row in rows])


def model_residue_pct(folder, binary, parameters_path, code):
    """The model's held value 25 ns after a full-scale crossing, in % of
    that crossing's, from an empty, a full-scale and an empty crossing."""
    helds = run_model_train(folder, binary, parameters_path, [0.0, 1.0, 0.0], code,
                            "model_residue")
    first = helds[1] - helds[0]
    if first <= 0:
        raise ModelError(f"the model held {first:g} V for a full-scale crossing")
    return 100.0 * (helds[2] - helds[0]) / first


# BLOCK SIMULATIONS

HEAD = """* Natis model: {title}
.include {header}
.include {netlist}
.include {root}/benches/parts/pm_source.spice
.include {root}/benches/parts/lines.spice
.include {root}/benches/parts/iref.spice
.include {root}/benches/parts/clock.spice
.include {root}/benches/parts/adc_model.spice
.param vdd={vdd}
Vdd vdd 0 {{vdd}}
Xiref iref vdd iref_source
Xbias iref vbi vref vped vboot ib_inbuf ib_couple ib_integ ib_dcloop ib_th vbg vbg vdd 0 nt_bias
"""

# The pair and the coupling into vg held at vref, so the charge that reaches vg is measured
# without the integrator. The first crossing reaches in_d at 9 ns, its delayed copy in_l at 34 ns.
FRONTEND_CIRCUIT = """.param amp=1
Xsd ad 0 pm_source amp={{amp}} t0=8n
Xsl al 0 pm_source amp={{amp}} t0=8n
Xld ad in_d 0 line_1ns
Xll al in_l 0 line_26ns
Xinbuf in_d in_l vbi x1 vload ib_inbuf vdd 0 nt_inbuf
Xcouple x1 vg vload ib_couple vdd 0 nt_couple
Vamm vg vgs 0
Evg vgs 0 vref 0 1
Rib1 ib_integ 0 20k
Rib2 ib_dcloop 0 20k
Rib3 ib_th 0 20k
"""
FRONTEND = HEAD + FRONTEND_CIRCUIT + """.control
save i(vamm)
compose share values {shares}
let qd = share*0
let ql = share*0
let td = share*0
let tl = share*0
let k = 0
while k < length(share)
  let a = share[k]
  alterparam amp = $&a
  reset
  option method=trap
  tran 40p 62n 0 40p
  let iq = -i(vamm)
  let tiq = time*iq
  meas tran qdk integ iq from=4n to=31.5n
  meas tran qlk integ iq from=31.5n to=62n
  meas tran tdk integ tiq from=4n to=31.5n
  meas tran tlk integ tiq from=31.5n to=62n
  let qd[k] = qdk
  let ql[k] = qlk
  let td[k] = tdk/qdk
  let tl[k] = tlk/qlk
  let k = k + 1
end
setplot const
setscale share
set wr_singlescale
set wr_vecnames
wrdata frontend.txt qd ql td tl
.endc
.end
"""

# The integrator, the DC loop and the track-and-hold on the front end at rest, clocked as in the
# channel benches (edges at 3, 28 and 53 ns). A charge of the board's shape is pulled out of vg from
# 9 to 19 ns, vo's rise is read just before the 28 ns edge and out's 11.7 ns after it, both against
# their values before the charge.
BACKEND = HEAD + """.param charge={charge} code=16
Xsd ad 0 pm_source amp=0
Xsl al 0 pm_source amp=0
Xld ad in_d 0 line_1ns
Xll al in_l 0 line_26ns
Xinbuf in_d in_l vbi x1 vload ib_inbuf vdd 0 nt_inbuf
Xcouple x1 vg vload ib_couple vdd 0 nt_couple
Xinteg vg vref vo vo b0 b1 b2 b3 b4 ib_integ vdd 0 nt_integ
Xdcloop vo vrdc vg ib_dcloop vdd 0 nt_dcloop
Xclk clk 0 clock_source trise={edge}
Xadc out vdd 0 adc_model trise={edge}
Xthclk clk trk trk_n vdd 0 nt_thclk
Xth vo trk trk_n vboot vped vrdc vrdc out ib_th vdd 0 nt_th
Iq vg 0 PWL({charge_steps})
Vb0 b0 0 {{vdd*(floor(code/1)-2*floor(code/2))}}
Vb1 b1 0 {{vdd*(floor(code/2)-2*floor(code/4))}}
Vb2 b2 0 {{vdd*(floor(code/4)-2*floor(code/8))}}
Vb3 b3 0 {{vdd*(floor(code/8)-2*floor(code/16))}}
Vb4 b4 0 {{vdd*(floor(code/16)-2*floor(code/32))}}
.include {nodesets}
{control}.endc
.end
"""

BACKEND_CONTROL = """.control
save v(vo) v(out) v(xth.hold)
compose code values {codes}
compose charge values {charges}
let dvo = code*0
let rise = code*0
let rest = code*0
let ped = code*0
let fall = code*0
let k = 0
while k < length(code)
  let c = code[k]
  let q = charge[k]
  alterparam code = $&c
  alterparam charge = $&q
  reset
  option method=trap
  tran 40p 41n 0 40p
  meas tran vo_before find v(vo) at=8n
  meas tran vo_edge find v(vo) at=27.9n
  meas tran out_before find v(out) at=14.7n
  meas tran out_held find v(out) at=39.7n
  meas tran hold_early find v(xth.hold) at=29.5n
  meas tran hold_late find v(xth.hold) at=39.7n
  let dvo[k] = vo_edge - vo_before
  let rise[k] = out_held - out_before
  let rest[k] = vo_before
  let ped[k] = out_before
  let fall[k] = hold_early - hold_late
  let k = k + 1
end
setplot const
setscale code
set wr_singlescale
set wr_vecnames
wrdata backend.txt charge dvo rise rest ped fall
"""
BACKEND_STEPS = "0 0 9n 0 12n {charge/5n} 19n 0"

# The same blocks with the clock stopped and the charge put back 25 ns later, as the delayed copy
# does, to see the DC loop's response to one crossing.
LOOP_PAIR_CONTROL = """.control
save v(vo)
tran 40p 1.2u 0 1n
let level = v(vo)
set wr_singlescale
set wr_vecnames
wrdata loop_pair.txt level
"""
LOOP_PAIR_STEPS = "0 0 9n 0 12n {charge/5n} 19n 0 34n 0 37n {-charge/5n} 44n 0"

# The front end of FRONTEND at full scale, run on to see the charge that reaches vg after the delayed copy.
FRONTEND_TAIL = HEAD + FRONTEND_CIRCUIT + """.control
save i(vamm)
tran 40p 400n 0 0.2n
let iq = -i(vamm)
set wr_singlescale
set wr_vecnames
wrdata frontend_tail.txt iq
.endc
.end
"""

# The channel on its board at the trimmed code with the clock stopped, so that out follows vo. The
# crossing reaches in_d at 34 ns and would be sampled at 53 ns.
CHANNEL_TAIL = """* Natis model: one crossing with the clock stopped, code {code}
.include {header}
.include {netlist}
.include {root}/benches/parts/fixture.spice
.param vdd={vdd}
Vdd vdd 0 {{vdd}}
Xfix out vdd 0 natis_fixture amp=1 amp2=0 tpulse=33n tclk=1 code={code}
.include {root}/benches/parts/nodeset.spice
.control
save v(out)
compose delay values -1 0 {delays}
let level = delay*0
tran 40p {stop}n 0 2n
meas tran out_before find v(out) at=30n
let level[0] = out_before
let k = 1
while k < length(delay)
  let moment = 53n + 1n*delay[k]
  meas tran out_k find v(out) at=$&moment
  let level[k] = out_k
  let k = k + 1
end
setplot const
setscale delay
set wr_singlescale
set wr_vecnames
wrdata channel_tail.txt level
.endc
.end
"""


def lowfreq_deck(environment):
    """The lowfreq bench's deck on this corner's netlist."""
    path = os.path.join(ROOT, "benches", "lowfreq.sp")
    with open(path) as handle:
        lines = handle.read().splitlines()
    include = ".include benches/parts/probed.spice"
    if include not in lines:
        raise ModelError(f"{path}: no '{include}' line")
    index = lines.index(include)
    lines[index:index + 1] = [f".include {environment['SIGNOFF_HEADER']}",
                              f".include {environment['SIGNOFF_NETLIST']}",
                              f".include {ROOT}/benches/parts/probed.spice"]
    lines = [line for line in lines if not line.startswith(".param vdd=")]
    lines.insert(index + 3, f".param vdd={environment['SIGNOFF_VDD']}")
    return "\n".join(lines) + "\n"


def spice(folder, name, text):
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True,
                                text=True)
    except FileNotFoundError:
        raise ModelError("ngspice is not installed")
    output = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(output)
    errors = [line for line in output.splitlines()
              if line.lower().startswith("error") or line.rstrip().endswith("failed!")]
    if result.returncode != 0 or errors:
        raise ModelError(f"ngspice failed on {name}: {errors[:3] or result.returncode}")


def extract(folder, environment):
    """Every model parameter from block simulations at this corner."""
    fill = {"header": environment["SIGNOFF_HEADER"], "netlist": environment["SIGNOFF_NETLIST"],
            "root": ROOT, "vdd": environment["SIGNOFF_VDD"]}

    spice(folder, "lowfreq", lowfreq_deck(environment))
    try:
        times = measure.bench_lowfreq(folder)
    except measure.MeasureError as error:
        raise ModelError(f"lowfreq: {error}")

    spice(folder, "frontend", FRONTEND.format(
        title="front end", shares=" ".join(str(s) for s in FRONTEND_SHARES), **fill))
    rows = read_table(os.path.join(folder, "frontend.txt"), ["share", "qd", "ql", "td", "tl"])
    if len(rows) != len(FRONTEND_SHARES):
        raise ModelError("frontend.txt: wrong number of points")
    charges = [share * FULL_SCALE_A * BASE_S / 2 for share, *_ in rows]
    transfers = [qd for _, qd, *_ in rows]
    _, qd_fs, ql_fs, td_fs, tl_fs = rows[-1]
    parameters = frontend_parameters(charges, transfers, -ql_fs / qd_fs, 1e9 * (tl_fs - td_fs))
    parameters["coupling_us"] = times["coupling_tau_us"]
    decay_s = times["decay_us"] * 1e-6

    spice(folder, "frontend_tail", FRONTEND_TAIL.format(title="front end after a crossing", **fill))
    rows = read_table(os.path.join(folder, "frontend_tail.txt"), ["time", "iq"])
    parameters.update(frontend_settling([row[0] for row in rows], [row[1] for row in rows],
                                        parameters["delayed_gain"], parameters["sub_ns"],
                                        parameters["coupling_us"]))

    # half of full scale at every bank bit, and 0 to 1.2 times full scale at mid code
    full = parameters["fe_gain"] * FULL_SCALE_A * BASE_S / 2
    runs = [(code, 0.5 * full) for code in BANK_CODES] + [(16, share * full)
                                                          for share in BACKEND_SHARES]
    # The backend's operating point stopped at one code at ff with every stepping exhausted, so it
    # starts from the channel's nodesets.
    try:
        with open(CHANNEL_NODESETS) as handle:
            nodesets = backend_nodesets(handle.read())
    except OSError as error:
        raise ModelError(f"nodesets: {error}")
    nodeset_path = os.path.join(folder, "backend_nodeset.spice")
    with open(nodeset_path, "w") as handle:
        handle.write(nodesets)
    control = BACKEND_CONTROL.format(codes=" ".join(str(code) for code, _ in runs),
                                     charges=" ".join(f"{charge:.6g}" for _, charge in runs))
    spice(folder, "backend", BACKEND.format(nodesets=nodeset_path,
        title="integrator and track-and-hold", charge=0, edge="3n",
        charge_steps=BACKEND_STEPS, control=control, **fill))
    rows = read_table(os.path.join(folder, "backend.txt"),
                      ["code", "charge", "dvo", "rise", "rest", "ped", "fall"])
    if len(rows) != len(runs):
        raise ModelError("backend.txt: wrong number of runs")
    steps = {int(round(code)): dvo for code, charge, dvo, *_ in rows[:len(BANK_CODES)]}
    parameters.update(bank_capacitances(steps, 0.5 * full, 19e-9, 27.9e-9, decay_s))
    parameters["dcloop_gm"] = (parameters["cf_base"] + parameters["cf_bit4"]) / decay_s
    sweep = rows[len(BANK_CODES):]
    zero = sweep[0]
    parameters.update(th_parameters([row[2] - zero[2] for row in sweep],
                                    [row[3] - zero[3] for row in sweep],
                                    zero[4], zero[6] / 10.2e-3))
    parameters["th_ped"] = zero[5]

    spice(folder, "loop_pair", BACKEND.format(nodesets=nodeset_path,
        title="DC loop after a crossing", charge=f"{full:.6g}", edge="1",
        charge_steps=LOOP_PAIR_STEPS, control=LOOP_PAIR_CONTROL, **fill))
    rows = read_table(os.path.join(folder, "loop_pair.txt"), ["time", "level"])
    parameters.update(dcloop_response([row[0] for row in rows], [row[1] for row in rows], decay_s))
    return parameters


def channel_tail(folder, environment, code):
    """The transistors' out after one full-scale crossing with the clock
    stopped, in % of the crossing, at each of TAIL_DELAYS_NS."""
    deck = CHANNEL_TAIL.format(code=code, header=environment["SIGNOFF_HEADER"],
                               netlist=environment["SIGNOFF_NETLIST"], root=ROOT,
                               vdd=environment["SIGNOFF_VDD"],
                               delays=" ".join(f"{delay:g}" for delay in TAIL_DELAYS_NS),
                               stop=f"{53 + max(TAIL_DELAYS_NS) + 50:g}")
    spice(folder, "channel_tail", deck)
    return tail_pct([tuple(row) for row in read_table(os.path.join(folder, "channel_tail.txt"),
                                                      ["delay", "level"])])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args(argv)
    root = os.getcwd()
    try:
        folder = trim.signoff_folder()
        parameters = extract(folder, os.environ)
        parameters_path = os.path.join(folder, "model_parameters.txt")
        write_parameters(parameters_path, parameters)
        binary = build_model(folder)

        gain_mid, code = trim.pick_code(folder, os.environ, root)
        # The zero point takes out what the first sample after the operating point leaves in
        # every held value, so that the small charges compare amplitudes alone.
        transistor = trim.simulate(code, folder, os.environ, root, (0.0,) + SHARES, "model")
        zero = transistor[0][1]
        transistor = [(charge / 100.0, held - zero) for charge, held in transistor[1:]]
        model = run_model_sweep(folder, binary, parameters_path,
                                [(code, share) for share in SHARES])
        error, where = model_error_pct(transistor, model)
        charges = [share * 100.0 for share in SHARES]
        inl_model = measure.inl_pct(charges, [held for _, held in model], 1.0)
        residue = model_residue_pct(folder, binary, parameters_path, code)
        tail_model = run_model_tail(folder, binary, parameters_path, code)
        tail_transistor = channel_tail(folder, os.environ, code)
    except (ModelError, trim.TrimError, measure.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    print(f"model_error_pct = {error:.6g}")
    print(f"model_error_share = {where:.6g}")
    print(f"model_held_fs_v = {model[-1][1]:.6g}")
    print(f"transistor_held_fs_v = {transistor[-1][1]:.6g}")
    print(f"transistor_zero_mv = {1000 * zero:.6g}")
    print(f"model_inl_pct = {inl_model:.6g}")
    print(f"model_residue_pct = {residue:.6g}")
    for delay in TAIL_DELAYS_NS:
        print(f"tail_model_{TAIL_NAMES[delay]}_pct = {tail_model[delay]:.6g}")
        print(f"tail_transistor_{TAIL_NAMES[delay]}_pct = {tail_transistor[delay]:.6g}")
    for name in PARAMETERS:
        value = parameters[name]
        if name.startswith("cf_") or name == "cnom":
            print(f"{name}_pf = {value * 1e12:.6g}")
        else:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
