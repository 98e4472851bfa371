#!/usr/bin/env python3
import glob
import os
import re
import subprocess
import sys

import stress
from stress import HV_MOS, StressError, voltage

STOP = 90.2e-9
SHOWN = 5
RATED = ("vgs", "vgd", "vds")
BULK = ("vgb", "vdb", "vsb")
# Wider than HV_MOS on purpose, so that an hv MOS under another kit name (sg13_hv_rf_nmos) is
# counted in its cell's definition and then missed by the flattening, which fails the run.
HV_MODEL = re.compile(r"sg13\w*_hv_\w*mos\w*$")
BENCH_PARTS = [part for part in stress.PROJECT_PARTS if part.startswith("benches/")]


class RatingsError(StressError):
    pass


# DEVICES

def product_instances(subcircuits, cell, path, product):
    """(path, cell) of every product cell below one bench cell, those inside other product cells too."""
    found = []
    for name, _, child in subcircuits[cell][1]:
        if child in HV_MOS or child not in subcircuits:
            continue
        if child in product:
            found.append((f"{path}.{name}", child))
        found.extend(product_instances(subcircuits, child, f"{path}.{name}", product))
    return found


def product_devices(subcircuits, product, cell, nets, path):
    """Every hv MOS of the product below one bench cell, as stress.flatten gives them."""
    paths = [instance for instance, _ in product_instances(subcircuits, cell, path, product)]
    roots = tuple(f"{instance}." for instance in paths
                  if not any(instance.startswith(f"{other}.") for other in paths))
    if not roots:
        raise RatingsError(f"no product cell below {cell}")
    devices = [device for device in stress.flatten(subcircuits, cell, nets, path)
               if device[1] in HV_MOS and device[0].startswith(roots)]
    empty = [root[:-1] for root in roots if not any(name.startswith(root) for name, _, _ in devices)]
    if empty:
        raise RatingsError(f"no hv MOS found in {', '.join(empty)}")
    return devices


# DEFINITIONS

def definitions(texts):
    """Body lines of every subcircuit as written, each a list of words without the instance name.
    Continuation lines stay apart, so that no joining can hide a device from the count."""
    bodies = {}
    current = None
    header = False
    for text in texts:
        for raw in text.lower().splitlines():
            line = raw.split(";")[0].split("$ ")[0].strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+"):
                if current is not None and not header:
                    current.append(line[1:].split())
                continue
            words = line.split()
            header = False
            if words[0] == ".subckt":
                if len(words) < 2 or current is not None:
                    raise RatingsError(f"unexpected subcircuit line: {line}")
                if words[1] in bodies:
                    raise RatingsError(f"subcircuit {words[1]} is defined twice")
                current = bodies[words[1]] = []
                header = True
            elif words[0] == ".ends":
                current = None
            elif current is not None and not line.startswith("."):
                current.append(words[1:])
    return bodies


def hv_count(bodies, cell, above=()):
    """hv MOS in one definition and the subcircuits that it instantiates, word by word."""
    if cell in above:
        raise RatingsError(f"subcircuit {cell} instantiates itself")
    count = 0
    for words in bodies[cell]:
        for word in words:
            if HV_MODEL.match(word):
                count += 1
            elif word in bodies:
                count += hv_count(bodies, word, above + (cell,))
    return count


def definition_counts(texts, instances, devices):
    """hv MOS per product cell type as its definition has them, after checking that every product
    instance holds exactly that many among the devices found."""
    bodies = definitions(texts)
    counts = {}
    short = []
    for path, cell in instances:
        if cell not in bodies:
            raise RatingsError(f"no definition of {cell} in the simulated netlist")
        if cell not in counts:
            counts[cell] = hv_count(bodies, cell)
        found = sum(1 for name, _, _ in devices if name.startswith(f"{path}."))
        if found != counts[cell]:
            short.append((-path.count("."), path, cell, found))

    # innermost first, because the cells around it miss the same device
    if short:
        _, path, cell, found = min(short)
        raise RatingsError(f"{path} ({cell}) holds {found} hv MOS, its definition {counts[cell]}"
                           f" ({len(short)} instances differ)")
    return counts


# PROBES

def rating_probes(devices):
    """|V_GS| and |V_DS| as the stress bench probes them, and |V_GD|."""
    probes = stress.device_probes(devices)
    for name, _, nodes in devices:
        drain, gate = nodes[:2]
        probes.append((name, "vgd", f"abs({voltage(gate)}-{voltage(drain)})"))
    return probes


def bulk_probes(devices):
    """|V_GB|, |V_DB| and |V_SB|, printed without a limit."""
    probes = []
    for name, _, nodes in devices:
        drain, gate, source, bulk = nodes[:4]
        for kind, node in (("vgb", gate), ("vdb", drain), ("vsb", source)):
            probes.append((name, kind, f"abs({voltage(node)}-{voltage(bulk)})"))
        if re.search(r"[^a-z0-9_.]", bulk):
            raise RatingsError(f"{name}: a node name that ngspice cannot take in an expression")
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
    drain, gate, source, bulk = nodes[:4]
    return {"vgs": (gate, source), "vgd": (gate, drain), "vds": (drain, source),
            "vgb": (gate, bulk), "vdb": (drain, bulk), "vsb": (source, bulk)}[kind]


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


def ranked(maxima, kinds=RATED):
    """(value, device, kind) of the given kinds, largest first."""
    return sorted(((value, name, kind) for (name, kind), value in maxima.items() if kind in kinds),
                  key=lambda item: (-item[0], item[1], item[2]))


def largest(maxima, kind):
    order = ranked(maxima, (kind,))
    if not order:
        raise RatingsError(f"no {kind} probe")
    return order[0]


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
    nodes = sorted({voltage(node) for _, _, device_nodes in devices for node in device_nodes[:4]} - {"0"})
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
    probes = rating_probes(devices) + bulk_probes(devices)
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
        simulated = stress.parse_subcircuits([netlist, channel] + parts)
        devices = product_devices(simulated, product, *bench)
        counts = definition_counts([netlist, channel] + parts,
                                   product_instances(simulated, bench[0], bench[2], product), devices)
        references = product_devices(stress.parse_subcircuits(blocks + parts), product, *bench)
        body = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                           root=root, vdd=os.environ["SIGNOFF_VDD"])
        maxima = simulate(os.path.join(os.environ["SIGNOFF_DIR"], "ratings.sp"), body, devices)
        bulk = [largest(maxima, kind) for kind in BULK]
    except (OSError, StressError) as error:
        print(f"ratings: {error}", file=sys.stderr)
        return 1

    supply = float(os.environ["SIGNOFF_VDD"])
    order = ranked(maxima)
    nodes = {name: device_nodes for name, _, device_nodes in devices}
    aliases = schematic_names(devices, references)

    def place(name, kind):
        first, second = terminals(kind, nodes[name])
        alias = f" ({aliases[name]})" if name in aliases else ""
        return f"at {name}{alias}, between {first} and {second}"

    # RATED PAIRS
    print(f"hv_max_v = {order[0][0]:.6g}")
    print(f"hv_over_supply_v = {order[0][0] - supply:.3g}")
    print(f"devices = {len(devices)}")
    for rank, (value, name, kind) in enumerate(order[:SHOWN], 1):
        print(f"ratings: {rank}. {kind} {value:.3f} V {place(name, kind)}")

    # BULK PAIRS
    for value, name, kind in bulk:
        print(f"hv_{kind[1:]}_max_v = {value:.5g}")
        print(f"ratings: largest {kind} {value:.3f} V {place(name, kind)}")
    print("ratings: hv MOS per cell: " + ", ".join(f"{cell} {count}" for cell, count in counts.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
