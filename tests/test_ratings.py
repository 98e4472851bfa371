import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import ratings  # noqa: E402
import stress  # noqa: E402
from stress import StressError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "ratings")
PRODUCT = {"nt_demo"}
BENCH = ("fixture", ["out", "vdd", "0"], "xfix")
STOP = 5e-9

# Largest |V_GS|, |V_GD| and |V_DS| of each product device in bench.sp, from its sources
KNOWN = {
    ("xfix.xdut.xmn", "vgs"): 0.7,
    ("xfix.xdut.xmn", "vgd"): 2.1,
    ("xfix.xdut.xmn", "vds"): 2.8,
    ("xfix.xdut.xmp", "vgs"): 2.3,
    ("xfix.xdut.xmp", "vgd"): 2.8,
    ("xfix.xdut.xmp", "vds"): 3.6,
    ("xfix.xpart.xinner.xmn", "vgs"): 0.0,
    ("xfix.xpart.xinner.xmn", "vgd"): 0.4,
    ("xfix.xpart.xinner.xmn", "vds"): 0.4,
    ("xfix.xpart.xinner.xmp", "vgs"): 2.9,
    ("xfix.xpart.xinner.xmp", "vgd"): 0.4,
    ("xfix.xpart.xinner.xmp", "vds"): 3.3,
}

# Largest |V_GB|, |V_DB| and |V_SB|, from the same sources. The pmos bulks sit at vdd, so a signed
# difference or a swapped terminal gives another value for most of them.
KNOWN_BULK = {
    ("xfix.xdut.xmn", "vgb"): 0.4,
    ("xfix.xdut.xmn", "vdb"): 2.5,
    ("xfix.xdut.xmn", "vsb"): 0.3,
    ("xfix.xdut.xmp", "vgb"): 2.3,
    ("xfix.xdut.xmp", "vdb"): 3.6,
    ("xfix.xdut.xmp", "vsb"): 0.0,
    ("xfix.xpart.xinner.xmn", "vgb"): 0.0,
    ("xfix.xpart.xinner.xmn", "vdb"): 0.4,
    ("xfix.xpart.xinner.xmn", "vsb"): 0.0,
    ("xfix.xpart.xinner.xmp", "vgb"): 2.9,
    ("xfix.xpart.xinner.xmp", "vdb"): 3.3,
    ("xfix.xpart.xinner.xmp", "vsb"): 0.0,
}


def read(name):
    return open(os.path.join(CASES, name)).read()


@pytest.fixture
def devices():
    return ratings.product_devices(stress.parse_subcircuits([read("channel.spice")]), PRODUCT, *BENCH)


def run(devices, folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    body = read("bench.sp").replace(".include channel.spice",
                                    f".include {os.path.join(CASES, 'channel.spice')}")
    return ratings.simulate(str(folder / "bench.sp"), body, devices, STOP)


def test_only_product_devices_are_kept(devices):
    assert sorted(name for name, _, _ in devices) == [
        "xfix.xdut.xmn", "xfix.xdut.xmp", "xfix.xpart.xinner.xmn", "xfix.xpart.xinner.xmp"]
    with pytest.raises(StressError):
        ratings.product_devices(stress.parse_subcircuits([read("channel.spice")]), {"nt_other"}, *BENCH)


def test_bulk_probes_take_the_fourth_node(devices):
    probes = {(name, kind): expression for name, kind, expression in ratings.bulk_probes(devices)}
    assert len(probes) == 12
    assert probes[("xfix.xdut.xmn", "vgb")] == "abs(v(xfix.b)-0)"
    assert probes[("xfix.xdut.xmn", "vdb")] == "abs(v(xfix.a)-0)"
    assert probes[("xfix.xdut.xmn", "vsb")] == "abs(v(xfix.c)-0)"
    assert probes[("xfix.xdut.xmp", "vdb")] == "abs(v(xfix.c)-v(vdd))"

    name, cell, nodes = devices[0]
    with pytest.raises(StressError):
        ratings.bulk_probes([(name, cell, nodes[:3] + ["xfix.b[1]"])])


def test_probes_take_each_pair_of_terminals(devices):
    probes = {(name, kind): expression for name, kind, expression in ratings.rating_probes(devices)}
    assert len(probes) == 12
    assert probes[("xfix.xdut.xmn", "vgs")] == "abs(v(xfix.b)-v(xfix.c))"
    assert probes[("xfix.xdut.xmn", "vgd")] == "abs(v(xfix.b)-v(xfix.a))"
    assert probes[("xfix.xdut.xmn", "vds")] == "abs(v(xfix.a)-v(xfix.c))"
    assert probes[("xfix.xpart.xinner.xmn", "vgs")] == "abs(0-0)"


def test_known_maxima_from_ngspice(devices, tmp_path):
    maxima = run(devices, tmp_path)
    assert set(maxima) == set(KNOWN) | set(KNOWN_BULK)
    for key, value in (KNOWN | KNOWN_BULK).items():
        assert maxima[key] == pytest.approx(value, abs=0.005), key
    value, name, kind = ratings.ranked(maxima)[0]
    assert (name, kind) == ("xfix.xdut.xmp", "vds")
    assert value == pytest.approx(3.6, abs=0.005)
    assert {kind for _, _, kind in ratings.ranked(maxima)} == set(ratings.RATED)

    worst = {kind: ratings.largest(maxima, kind)[1:] for kind in ratings.BULK}
    assert worst == {"vgb": ("xfix.xpart.xinner.xmp", "vgb"), "vdb": ("xfix.xdut.xmp", "vdb"),
                     "vsb": ("xfix.xdut.xmn", "vsb")}


def test_a_node_that_the_circuit_lacks_fails_the_run(devices, tmp_path):
    name, cell, nodes = devices[0]
    moved = [(name, cell, ["xfix.nowhere"] + nodes[1:])] + devices[1:]
    with pytest.raises(StressError):
        run(moved, tmp_path)


def test_worst_is_found_in_either_order():
    pairs = [(("xfix.xa", "vgs"), 3.1), (("xfix.xb", "vds"), 3.4), (("xfix.xc", "vgd"), 3.39)]
    for order in (pairs, pairs[::-1]):
        assert ratings.ranked(dict(order))[0] == (3.4, "xfix.xb", "vds")
        assert ratings.ranked(dict(order))[-1] == (3.1, "xfix.xa", "vgs")

    text = read("output.txt")
    probes = [(name, kind, "") for name, kind in
              ((line.split()[1], line.split()[2]) for line in text.splitlines() if line.startswith("PROBE"))]
    lines = text.splitlines()
    for lines_in_order in (lines, [lines[0]] + lines[:0:-1]):
        maxima = ratings.read_maxima("\n".join(lines_in_order), probes, STOP)
        assert ratings.ranked(maxima)[0] == (3.6, "xfix.xdut.xmp", "vds")


def test_bulk_worst_is_found_in_either_order():
    pairs = [(("xfix.xa", "vgb"), 3.97), (("xfix.xb", "vgb"), 3.2), (("xfix.xa", "vdb"), 1.1),
             (("xfix.xc", "vdb"), 3.9), (("xfix.xb", "vsb"), 0.2), (("xfix.xc", "vsb"), 0.25),
             (("xfix.xa", "vds"), 3.4), (("xfix.xb", "vgs"), 2.6)]
    for order in (pairs, pairs[::-1]):
        maxima = dict(order)
        assert ratings.largest(maxima, "vgb") == (3.97, "xfix.xa", "vgb")
        assert ratings.largest(maxima, "vdb") == (3.9, "xfix.xc", "vdb")
        assert ratings.largest(maxima, "vsb") == (0.25, "xfix.xc", "vsb")
        assert ratings.ranked(maxima) == [(3.4, "xfix.xa", "vds"), (2.6, "xfix.xb", "vgs")]

    with pytest.raises(StressError):
        ratings.largest({key: value for key, value in pairs if key[1] != "vsb"}, "vsb")


def test_missing_or_garbled_output_fails():
    text = read("output.txt")
    probes = [(line.split()[1], line.split()[2], "") for line in text.splitlines() if line.startswith("PROBE")]
    assert len(ratings.read_maxima(text, probes, STOP)) == 12
    broken = [
        text.replace("PROBE xfix.xdut.xmp vgd 2.8\n", ""),
        text.replace("PROBE xfix.xdut.xmn vsb 0.3\n", ""),
        text.replace("vdb 3.6", "vdb"),
        text.replace("vds 3.6", "vds 3.6V"),
        text.replace("vds 3.6", "vds nan"),
        text.replace("vds 3.6", "vds $&probe_3"),
        text.replace("STOP 5e-09\n", ""),
        text.replace("STOP 5e-09", "STOP 2.1e-09"),
    ]
    for case in broken:
        with pytest.raises(StressError):
            ratings.read_maxima(case, probes, STOP)


def test_every_device_of_each_definition_is_found(devices):
    texts = [read("channel.spice")]
    instances = ratings.product_instances(stress.parse_subcircuits(texts), BENCH[0], BENCH[2], PRODUCT)
    assert instances == [("xfix.xdut", "nt_demo"), ("xfix.xpart.xinner", "nt_demo")]
    assert ratings.definition_counts(texts, instances, devices) == {"nt_demo": 2}

    # a product cell inside another, counted through its subcircuit
    product = PRODUCT | {"part"}
    subcircuits = stress.parse_subcircuits(texts)
    instances = ratings.product_instances(subcircuits, BENCH[0], BENCH[2], product)
    found = ratings.product_devices(subcircuits, product, *BENCH)
    assert ratings.definition_counts(texts, instances, found) == {"nt_demo": 2, "part": 3}


@pytest.mark.parametrize("old, new", [
    # an hv MOS under a kit name outside HV_MOS
    ("vdd vdd sg13_hv_pmos w=2u", "vdd vdd sg13_hv_rf_pmos w=2u"),
    # an indented continuation, which the flattening takes for a line of its own
    ("vdd vdd sg13_hv_pmos w=2u", "vdd vdd\n  + sg13_hv_pmos w=2u"),
    # spaces around a parameter's equals sign, which move the cell name
    ("vss sg13_hv_nmos w=2u", "vss sg13_hv_nmos w = 2u"),
])
def test_a_lost_device_fails(old, new):
    text = read("channel.spice")
    assert text.count(old) == 1
    texts = [text.replace(old, new)]
    subcircuits = stress.parse_subcircuits(texts)
    found = ratings.product_devices(subcircuits, PRODUCT, *BENCH)
    assert len(found) == 2
    instances = ratings.product_instances(subcircuits, BENCH[0], BENCH[2], PRODUCT)
    with pytest.raises(StressError, match="holds 1 hv MOS, its definition 2"):
        ratings.definition_counts(texts, instances, found)


def test_a_device_missing_from_the_flattening_fails():
    texts = [read("channel.spice")]
    product = PRODUCT | {"part"}
    subcircuits = stress.parse_subcircuits(texts)
    instances = ratings.product_instances(subcircuits, BENCH[0], BENCH[2], product)
    found = [device for device in ratings.product_devices(subcircuits, product, *BENCH)
             if device[0] != "xfix.xpart.xinner.xmp"]
    with pytest.raises(StressError, match=r"xfix\.xpart\.xinner \(nt_demo\) holds 1 hv MOS, its definition 2"):
        ratings.definition_counts(texts, instances, found)


def test_garbled_definitions_fail(devices):
    text = read("channel.spice")
    instances = [("xfix.xdut", "nt_demo")]
    cases = [
        [text.replace(".subckt nt_demo", ".subckt nt_other")],
        [text, read("extracted.spice")],
        [text.replace("XMp c a vdd vdd sg13_hv_pmos", "XMp c a vdd vdd nt_demo")],
        [text.replace(".ends nt_demo\n", "")],
    ]
    for texts in cases:
        with pytest.raises(StressError):
            ratings.definition_counts(texts, instances, devices)


def test_extracted_devices_get_their_schematic_names(devices):
    extracted = ratings.product_devices(
        stress.parse_subcircuits([read("channel.spice"), read("extracted.spice")]), PRODUCT, *BENCH)
    names = ratings.schematic_names(extracted, devices)
    assert names["xfix.xdut.x0"] == "xmn"
    assert names["xfix.xdut.x7"] == "xmp"
    assert names["xfix.xpart.xinner.x0"] == "xmn"
    assert ratings.schematic_names(devices, devices) == {}


def test_terminals_name_each_voltage():
    nodes = ["d", "g", "s", "b"]
    assert ratings.terminals("vgs", nodes) == ("g", "s")
    assert ratings.terminals("vgd", nodes) == ("g", "d")
    assert ratings.terminals("vds", nodes) == ("d", "s")
    assert ratings.terminals("vgb", nodes) == ("g", "b")
    assert ratings.terminals("vdb", nodes) == ("d", "b")
    assert ratings.terminals("vsb", nodes) == ("s", "b")


def test_unset_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert ratings.main() == 1
