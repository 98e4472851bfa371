#!/usr/bin/env python3
"""Overload crossing of the Natis channel.

A crossing of several full scales is followed by full-scale crossings every
25 ns. The run prints the largest |V_GS| and |V_DS| of every hv MOS and the
largest V_CE of every npn during the train, and how the held values differ
from those of a train of full-scale crossings alone. A third run holds the
overload alone for tens of microseconds, and the offset that it leaves on
the held output gives the number of crossings before a full-scale crossing
is held within 1 % again. Runs as a signoff command bench.
"""
import argparse
import math
import os
import re
import subprocess
import sys

HV_MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
NPN = ("npn13g2", "npn13g2v")
PROJECT_PARTS = ("blocks/natis_channel.spice", "benches/parts/fixture.spice",
                 "benches/parts/pm_source.spice", "benches/parts/lines.spice",
                 "benches/parts/clock.spice", "benches/parts/iref.spice",
                 "benches/parts/trim_inputs.spice",
                 "benches/parts/adc_model.spice")
PERIOD = 25e-9
FIRST_PULSE = 33e-9
FIRST_READ = 64.7e-9
TOLERANCE = 0.01


class StressError(Exception):
    pass


# NETLIST

def logical_lines(text):
    """Lines with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split(";")[0].split("$ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise StressError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def parse_subcircuits(texts):
    """name -> (ports, instances), each instance (name, nodes, cell)."""
    subcircuits = {}
    current = None
    for text in texts:
        for line in logical_lines(text):
            fields = [field for field in re.split(r"\s+", line) if field]
            if fields[0] == ".subckt":
                if current is not None:
                    raise StressError(f"subcircuit {fields[1]} opens inside {current}")
                ports = [field for field in fields[2:] if "=" not in field]
                current = fields[1]
                subcircuits[current] = (ports, [])
            elif fields[0] == ".ends":
                if current is None:
                    raise StressError(".ends outside a subcircuit")
                current = None
            elif current is not None and fields[0][0] in "xm":
                words = [field for field in fields[1:] if "=" not in field and "{" not in field]
                if len(words) < 2:
                    raise StressError(f"instance {fields[0]} has no cell")
                subcircuits[current][1].append((fields[0], words[:-1], words[-1]))
    if current is not None:
        raise StressError(f"subcircuit {current} is not closed")
    return subcircuits


def flatten(subcircuits, cell, nets, path):
    """Every hv MOS and npn below one instance: (path, cell, flat nodes)."""
    ports, instances = subcircuits[cell]
    if len(ports) != len(nets):
        raise StressError(f"{path}: {len(nets)} nodes for the {len(ports)} ports of {cell}")
    mapping = dict(zip(ports, nets))
    devices = []
    for name, nodes, child in instances:
        flat = [mapping.get(node, node if node == "0" else f"{path}.{node}") for node in nodes]
        if child in HV_MOS + NPN:
            devices.append((f"{path}.{name}", child, flat))
        elif child in subcircuits:
            devices.extend(flatten(subcircuits, child, flat, f"{path}.{name}"))
    return devices


def voltage(node):
    return "0" if node == "0" else f"v({node})"


def device_probes(devices):
    """(device, kind, expression) for every voltage that the run bounds."""
    probes = []
    for name, cell, nodes in devices:
        if cell in HV_MOS:
            drain, gate, source = nodes[:3]
            probes.append((name, "vgs", f"abs({voltage(gate)}-{voltage(source)})"))
            probes.append((name, "vds", f"abs({voltage(drain)}-{voltage(source)})"))
        else:
            collector, _, emitter = nodes[:3]
            probes.append((name, "vce", f"{voltage(collector)}-{voltage(emitter)}"))
    for name, _, expression in probes:
        if re.search(r"[^a-z0-9_.()+\-,]", expression.replace("abs", "")):
            raise StressError(f"{name}: a node name that ngspice cannot take in an expression")
    return probes


# HELD VALUES

def recovery_crossings(helds, references, tolerance=TOLERANCE):
    """Crossings after the overload until every later held value lies
    within tolerance of the reference train's, or None if the train ends
    first. The overload itself is crossing 0."""
    if len(helds) != len(references) or len(helds) < 2:
        raise StressError("the two trains need the same number of crossings, two or more")
    if any(reference <= 0 for reference in references[1:]):
        raise StressError("a reference crossing held no positive value")
    off = [abs(held / reference - 1) > tolerance
           for held, reference in zip(helds[1:], references[1:])]
    if off[-1]:
        return None
    last_off = max((index for index, value in enumerate(off) if value), default=-1)
    return last_off + 2


def interpolate(times, values, at):
    """Linear interpolation in a rising time series."""
    if not times or at < times[0] or at > times[-1]:
        raise StressError(f"no sample around {at:g} s")
    for index in range(1, len(times)):
        if times[index] >= at:
            share = (at - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def quiet_recovery(times, outs, full_scale, tolerance=TOLERANCE):
    """Crossings after the overload until the offset that it left on the
    held output stays within tolerance of full scale, read where the train's
    crossings would be read, and the offset at the last read. The overload
    and its delayed copy take crossings 0 and 1, so counting starts at 2."""
    if len(times) != len(outs) or len(times) < 2:
        raise StressError("the quiet run needs two or more samples")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise StressError("the quiet run's times do not rise")
    if full_scale <= 0:
        raise StressError("the reference crossing held no positive value")
    pedestal = interpolate(times, outs, FIRST_READ - PERIOD)
    count = int((times[-1] - FIRST_READ) / PERIOD)
    if count < 3:
        raise StressError("the quiet run ends before the third crossing")
    offsets = [interpolate(times, outs, FIRST_READ + PERIOD * index) - pedestal
               for index in range(2, count + 1)]
    off = [abs(offset) > tolerance * full_scale for offset in offsets]
    if off[-1]:
        return None, offsets[-1]
    last_off = max((index for index, value in enumerate(off) if value), default=-1)
    return last_off + 3, offsets[-1]


def read_table(path):
    """Time and one vector from a wrdata file with a header line."""
    if not os.path.isfile(path):
        raise StressError(f"{path}: missing")
    times, values = [], []
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or len(lines[0]) != 2:
        raise StressError(f"{path}: no two-column header")
    for fields in lines[1:]:
        line = " ".join(fields)
        if len(fields) != 2:
            raise StressError(f"{path}: not two columns: {line}")
        times.append(number(fields[0], line))
        values.append(number(fields[1], line))
    return times, values


# SIMULATION

DECK = """* Natis overload train, first crossing {first} full scales
.include {header}
.include {netlist}
.include {root}/benches/parts/fixture.spice
.param vdd={vdd}
Vdd vdd 0 {{vdd}}
Xfix out vdd 0 natis_fixture amp={first} amp2=1 tpulse={tpulse} tclk=3n code=16

* later full-scale crossings, one every 25 ns, on both sources; ngspice
* takes a pulse width of 0 as the whole run, so the top is 1 ps wide
Itrain_d xfix.xsd.anode 0 PULSE(0 40m {train} 3n 7n 1p 25n)
Itrain_l xfix.xsl.anode 0 PULSE(0 40m {train} 3n 7n 1p 25n)

.control
tran 20p {stop} 0 20p
{measures}
.endc
.end
"""


QUIET_DECK = """* Natis overload alone, {first} full scales
.include {header}
.include {netlist}
.include {root}/benches/parts/fixture.spice
.param vdd={vdd}
Vdd vdd 0 {{vdd}}
Xfix out vdd 0 natis_fixture amp={first} amp2=0 tpulse={tpulse} tclk=3n code=16

.control
save v(out)
tran 20p {stop}
set wr_singlescale
set wr_vecnames
wrdata {table} v(out)
.endc
.end
"""


def simulate_quiet(first, microseconds, folder, environment, root):
    """The held output after the overload alone, as times and values."""
    name = f"quiet_{first:g}x"
    table = os.path.join(folder, f"{name}.txt")
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(QUIET_DECK.format(
            first=first, header=environment["SIGNOFF_HEADER"], netlist=environment["SIGNOFF_NETLIST"],
            root=root, vdd=environment["SIGNOFF_VDD"], tpulse=f"{FIRST_PULSE:.4g}",
            stop=f"{microseconds * 1e-6:.4g}", table=table))
    if os.path.exists(table):
        os.remove(table)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(output)
    errors = [line for line in output.splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise StressError(f"ngspice failed for {name}: {errors[:3] or result.returncode}")
    return read_table(table)


def write_deck(path, first, crossings, environment, root, probes):
    reads = [FIRST_READ + PERIOD * index for index in range(crossings + 1)]
    lines = [f"meas tran held_ped find v(out) at={reads[0] - PERIOD:.4g}"]
    for index, read in enumerate(reads):
        lines.append(f"meas tran held_{index} find v(out) at={read:.4g}")
        lines.append(f"let crossing_{index} = held_{index}-held_ped")
        lines.append(f'echo "HELD {index} $&crossing_{index}"')
    for number, (name, kind, expression) in enumerate(probes):
        lines.append(f"let probe_{number} = vecmax({expression})")
        lines.append(f'echo "PROBE {name} {kind} $&probe_{number}"')
    with open(path, "w") as handle:
        handle.write(DECK.format(
            first=first, header=environment["SIGNOFF_HEADER"], netlist=environment["SIGNOFF_NETLIST"],
            root=root, vdd=environment["SIGNOFF_VDD"], tpulse=f"{FIRST_PULSE:.4g}",
            train=f"{FIRST_PULSE + 2 * PERIOD:.4g}", stop=f"{reads[-1] + 0.2e-9:.4g}",
            measures="\n".join(lines)))


def number(field, line):
    try:
        value = float(field)
    except ValueError:
        raise StressError(f"not a number: {line}")
    if not math.isfinite(value):
        raise StressError(f"not finite: {line}")
    return value


def read_output(text, crossings, probes):
    """Held values by crossing, and the largest value of each probe."""
    helds = {}
    maxima = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "HELD":
            helds[int(fields[1])] = number(fields[2], line)
        elif len(fields) == 4 and fields[0] == "PROBE":
            maxima[(fields[1], fields[2])] = number(fields[3], line)
    missing = [index for index in range(crossings + 1) if index not in helds]
    if missing:
        raise StressError(f"no held value for crossings {missing[:5]}")
    wanted = {(name, kind) for name, kind, _ in probes}
    if set(maxima) != wanted:
        raise StressError(f"{len(wanted - set(maxima))} probes missing from the output")
    return [helds[index] for index in range(crossings + 1)], maxima


def simulate(first, crossings, folder, environment, root, probes):
    name = f"stress_{first:g}x"
    deck = os.path.join(folder, f"{name}.sp")
    write_deck(deck, first, crossings, environment, root, probes)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(output)
    errors = [line for line in output.splitlines() if line.lower().startswith("error")
              or "failed!" in line]
    if result.returncode != 0 or errors:
        raise StressError(f"ngspice failed for {name}: {errors[:3] or result.returncode}")
    return read_output(output, crossings, probes)


def worst(maxima, kind):
    found = [(value, name) for (name, each), value in maxima.items() if each == kind]
    if not found:
        raise StressError(f"no {kind} probe")
    return max(found)


def missing_environment():
    """What signoff must set for a command bench's decks and is not set."""
    needed = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    return [name for name in needed if name not in os.environ]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--first", type=float, default=5.0, help="first crossing in full scales")
    parser.add_argument("--crossings", type=int, default=12, help="full-scale crossings after it")
    parser.add_argument("--quiet-us", type=float, default=60.0, help="length of the overload-alone run")
    arguments = parser.parse_args(argv)
    missing = missing_environment()
    if missing:
        print(f"stress: not set: {' '.join(missing)}", file=sys.stderr)
        return 1
    root = os.getcwd()
    folder = os.environ["SIGNOFF_DIR"]
    try:
        texts = [open(os.environ["SIGNOFF_NETLIST"]).read()]
        texts += [open(os.path.join(root, part)).read() for part in PROJECT_PARTS]
        subcircuits = parse_subcircuits(texts)
        devices = flatten(subcircuits, "natis_fixture", ["out", "vdd", "0"], "xfix")
        if not any(cell in NPN for _, cell, _ in devices):
            raise StressError("no npn found in the channel")
        probes = device_probes(devices)
        helds, maxima = simulate(arguments.first, arguments.crossings, folder, os.environ, root, probes)
        references, _ = simulate(1.0, arguments.crossings, folder, os.environ, root, probes)
        recovered = recovery_crossings(helds, references)
        times, outs = simulate_quiet(arguments.first, arguments.quiet_us, folder, os.environ, root)
        full_scale = sum(references[1:]) / len(references[1:])
        quiet_count, last_offset = quiet_recovery(times, outs, full_scale)
    except (OSError, StressError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    for kind in ("vgs", "vds", "vce"):
        value, name = worst(maxima, kind)
        label = "npn" if kind == "vce" else "hv"
        print(f"{label}_{kind}_max_v = {value:.4g}")
        print(f"stress: largest {kind} at {name}", file=sys.stderr)
    print(f"devices = {len(devices)}")
    print(f"overload_held_v = {helds[0]:.4g}")
    for index in range(1, len(helds)):
        print(f"crossing_{index}_error_pct = {100 * (helds[index] / references[index] - 1):.4g}")
    if recovered is None:
        print(f"stress: train not back within 1 % after {arguments.crossings} crossings", file=sys.stderr)
        print("train_recovered = 0")
    else:
        print("train_recovered = 1")
        print(f"train_recovery_crossings = {recovered}")
    print(f"quiet_offset_end_pct = {100 * last_offset / full_scale:.4g}")
    if quiet_count is None:
        print(f"stress: offset not within 1 % after {arguments.quiet_us:g} us", file=sys.stderr)
        print("recovered = 0")
    else:
        print("recovered = 1")
        print(f"recovery_crossings = {quiet_count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
