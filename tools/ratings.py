#!/usr/bin/env python3
import glob
import os
import subprocess
import sys

import stress
from stress import HV_MOS, StressError, voltage

STOP = 90.2e-9
SHOWN = 5
BENCH_PARTS = [part for part in stress.PROJECT_PARTS if part.startswith("benches/")]


class RatingsError(StressError):
    pass


# DEVICES

def product_paths(subcircuits, cell, path, product):
    """Instance paths of the product's cells below one bench cell."""
    paths = []
    for name, _, child in subcircuits[cell][1]:
        if child in product:
            paths.append(f"{path}.{name}")
        elif child in subcircuits and child not in HV_MOS:
            paths.extend(product_paths(subcircuits, child, f"{path}.{name}", product))
    return paths


def product_devices(subcircuits, product, cell, nets, path):
    """Every hv MOS of the product below one bench cell, as stress.flatten gives them."""
    roots = tuple(f"{root}." for root in product_paths(subcircuits, cell, path, product))
    if not roots:
        raise RatingsError(f"no product cell below {cell}")
    devices = [device for device in stress.flatten(subcircuits, cell, nets, path)
               if device[1] in HV_MOS and device[0].startswith(roots)]
    empty = [root[:-1] for root in roots if not any(name.startswith(root) for name, _, _ in devices)]
    if empty:
        raise RatingsError(f"no hv MOS found in {', '.join(empty)}")
    return devices


def rating_probes(devices):
    """|V_GS| and |V_DS| as the stress bench probes them, and |V_GD|."""
    probes = stress.device_probes(devices)
    for name, _, nodes in devices:
        drain, gate = nodes[:2]
        probes.append((name, "vgd", f"abs({voltage(gate)}-{voltage(drain)})"))
    return probes


def schematic_names(devices, references):
    """Schematic names of the devices that an extraction renamed, matched by model and nets.
    Drain and source are taken as a pair, because the extraction may exchange them."""
    found = {}
    for name, cell, nodes in references:
        parent, leaf = name.rsplit(".", 1)
        drain, gate, source, bulk = nodes[:4]
        found.setdefault((parent, cell, gate, bulk, frozenset((drain, source))), []).append(leaf)
    names = {}
    for name, cell, nodes in devices:
        parent, leaf = name.rsplit(".", 1)
        drain, gate, source, bulk = nodes[:4]
        leaves = found.get((parent, cell, gate, bulk, frozenset((drain, source))), [])
        if leaves and leaves != [leaf]:
            names[name] = "+".join(sorted(leaves))
    return names


def terminals(kind, nodes):
    drain, gate, source = nodes[:3]
    return {"vgs": (gate, source), "vgd": (gate, drain), "vds": (drain, source)}[kind]


# OUTPUT

def read_maxima(text, probes, stop):
    """The largest value of each probe, after checking that the run reached its stop time."""
    maxima = {}
    reached = None
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] == "PROBE":
            maxima[(fields[1], fields[2])] = stress.number(fields[3], line)
        elif len(fields) == 2 and fields[0] == "STOP":
            reached = stress.number(fields[1], line)
    if reached is None or reached < stop * (1 - 1e-6):
        raise RatingsError(f"the transient stopped at {reached} s, before {stop:g} s")
    wanted = {(name, kind) for name, kind, _ in probes}
    missing = sorted(wanted - set(maxima))
    if missing:
        raise RatingsError(f"{len(missing)} probes missing from the output, {' '.join(missing[0])} first")
    return maxima


def ranked(maxima):
    """(value, device, kind), largest first."""
    return sorted(((value, name, kind) for (name, kind), value in maxima.items()),
                  key=lambda item: (-item[0], item[1], item[2]))


# SIMULATION

DECK = """* Natis device voltages, one full-scale crossing
.include {header}
.include {netlist}
.include {root}/benches/parts/fixture.spice
.param vdd={vdd}
Vdd vdd 0 {{vdd}}
Xfix out vdd 0 natis_fixture amp=1 amp2=0 tpulse=33n tclk=3n code=16
"""


def control(devices, probes, stop):
    nodes = sorted({voltage(node) for _, _, device_nodes in devices for node in device_nodes[:3]} - {"0"})
    lines = [".control"]
    for start in range(0, len(nodes), 20):
        lines.append("save " + " ".join(nodes[start:start + 20]))
    lines.append(f"tran 20p {stop:.4g} 0 20p")
    lines.append("let stop_time = vecmax(time)")
    lines.append('echo "STOP $&stop_time"')
    for number, (name, kind, expression) in enumerate(probes):
        lines.append(f"let probe_{number} = vecmax({expression})")
        lines.append(f'echo "PROBE {name} {kind} $&probe_{number}"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(deck, body, devices, stop=STOP):
    """Runs the deck's circuit with every device probed, and returns the probes' maxima."""
    probes = rating_probes(devices)
    with open(deck, "w") as handle:
        handle.write(body.rstrip("\n") + "\n\n" + control(devices, probes, stop))
    folder = os.path.dirname(os.path.abspath(deck))
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.splitext(deck)[0] + ".log", "w") as handle:
        handle.write(output)
    errors = [line for line in output.splitlines() if line.lower().startswith("error")
              or "failed!" in line or "aborted" in line]
    if result.returncode != 0 or errors:
        raise RatingsError(f"ngspice failed for {os.path.basename(deck)}: {errors[:3] or result.returncode}")
    return read_maxima(output, probes, stop)


def main():
    missing = stress.missing_environment()
    if missing:
        print(f"ratings: not set: {' '.join(missing)}", file=sys.stderr)
        return 1
    root = os.getcwd()
    try:
        blocks = [open(path).read() for path in sorted(glob.glob(os.path.join(root, "blocks", "*.spice")))]
        channel = open(os.path.join(root, "blocks", "natis_channel.spice")).read()
        parts = [open(os.path.join(root, part)).read() for part in BENCH_PARTS]
        netlist = open(os.environ["SIGNOFF_NETLIST"]).read()
        product = set(stress.parse_subcircuits(blocks))
        bench = ("natis_fixture", ["out", "vdd", "0"], "xfix")
        devices = product_devices(stress.parse_subcircuits([netlist, channel] + parts), product, *bench)
        references = product_devices(stress.parse_subcircuits(blocks + parts), product, *bench)
        body = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                           root=root, vdd=os.environ["SIGNOFF_VDD"])
        maxima = simulate(os.path.join(os.environ["SIGNOFF_DIR"], "ratings.sp"), body, devices)
    except (OSError, StressError) as error:
        print(f"ratings: {error}", file=sys.stderr)
        return 1

    supply = float(os.environ["SIGNOFF_VDD"])
    order = ranked(maxima)
    nodes = {name: device_nodes for name, _, device_nodes in devices}
    aliases = schematic_names(devices, references)
    print(f"hv_max_v = {order[0][0]:.5g}")
    print(f"hv_over_supply_v = {order[0][0] - supply:.3g}")
    print(f"devices = {len(devices)}")
    for rank, (value, name, kind) in enumerate(order[:SHOWN], 1):
        first, second = terminals(kind, nodes[name])
        alias = f" ({aliases[name]})" if name in aliases else ""
        print(f"ratings: {rank}. {kind} {value:.3f} V at {name}{alias}, between {first} and {second}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
