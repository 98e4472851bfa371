import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import stress  # noqa: E402
from stress import StressError  # noqa: E402

CELLS = os.path.join(os.path.dirname(__file__), "cases", "stress_cells.spice")


@pytest.fixture
def devices():
    subcircuits = stress.parse_subcircuits([open(CELLS).read()])
    return stress.flatten(subcircuits, "top", ["a_in", "a_out", "vdd", "0"], "xdut")


def test_flatten_maps_ports_and_inner_nodes(devices):
    found = {name: (cell, nodes) for name, cell, nodes in devices}
    assert len(devices) == 6
    assert found["xdut.xone.xmn"] == ("sg13_hv_nmos", ["a_in", "a_out", "xdut.xone.mid", "0"])
    assert found["xdut.xtwo.xmn"] == ("sg13_hv_nmos", ["a_out", "a_in", "xdut.xtwo.mid", "0"])
    assert found["xdut.xone.xmp"] == ("sg13_hv_pmos", ["xdut.xone.mid", "a_out", "vdd", "vdd"])
    assert found["xdut.xtwo.xq"] == ("npn13g2", ["vdd", "a_out", "xdut.xtwo.mid", "0"])


def test_probes_take_gate_drain_and_collector_in_place(devices):
    probes = {(name, kind): expression for name, kind, expression in stress.device_probes(devices)}
    assert probes[("xdut.xone.xmn", "vgs")] == "abs(v(a_out)-v(xdut.xone.mid))"
    assert probes[("xdut.xone.xmn", "vds")] == "abs(v(a_in)-v(xdut.xone.mid))"
    assert probes[("xdut.xone.xq", "vce")] == "v(vdd)-v(xdut.xone.mid)"
    assert ("xdut.xone.xr", "vgs") not in probes


def test_odd_node_names_and_port_counts_fail():
    subcircuits = stress.parse_subcircuits([open(CELLS).read()])
    with pytest.raises(StressError):
        stress.flatten(subcircuits, "top", ["a", "b", "vdd"], "xdut")
    odd = stress.flatten(subcircuits, "top", ["a#1", "b", "vdd", "0"], "xdut")
    with pytest.raises(StressError):
        stress.device_probes(odd)
    with pytest.raises(StressError):
        stress.parse_subcircuits([".subckt open a b\nXm a b a a sg13_hv_nmos\n"])


def test_recovery_counts_the_last_crossing_off():
    references = [1.0, 1.0, 1.0, 1.0, 1.0]
    assert stress.recovery_crossings([0.9, 1.05, 1.005, 1.0, 0.995], references) == 2
    assert stress.recovery_crossings([0.9, 1.0, 1.02, 1.0, 1.0], references) == 3
    assert stress.recovery_crossings([0.9, 1.0, 1.0, 0.98, 1.0], references) == 4
    assert stress.recovery_crossings([0.9, 1.0, 1.0, 1.0, 1.0], references) == 1
    assert stress.recovery_crossings([0.9, 1.0, 1.0, 1.0, 1.02], references) is None
    assert stress.recovery_crossings([0.9, 0.5, 0.5], [1.0, 0.5, 0.5]) == 1
    assert stress.recovery_crossings([0.9, 0.5, 0.5], [1.0, 0.52, 0.5]) == 2


def test_recovery_rejects_unequal_or_empty_trains():
    with pytest.raises(StressError):
        stress.recovery_crossings([1.0, 1.0], [1.0, 1.0, 1.0])
    with pytest.raises(StressError):
        stress.recovery_crossings([1.0], [1.0])
    with pytest.raises(StressError):
        stress.recovery_crossings([1.0, 1.0], [1.0, 0.0])


def test_output_with_a_missing_or_garbled_line_fails():
    probes = [("xdut.xone.xmn", "vgs", "e"), ("xdut.xone.xq", "vce", "e")]
    text = "HELD 0 4.9\nHELD 1 1.0\nPROBE xdut.xone.xmn vgs 2.7\nPROBE xdut.xone.xq vce 1.1\n"
    helds, maxima = stress.read_output(text, 1, probes)
    assert helds == [4.9, 1.0]
    assert maxima[("xdut.xone.xq", "vce")] == 1.1
    assert stress.worst(maxima, "vgs") == (2.7, "xdut.xone.xmn")
    with pytest.raises(StressError):
        stress.read_output(text.replace("HELD 1 1.0\n", ""), 1, probes)
    with pytest.raises(StressError):
        stress.read_output(text.replace("vce 1.1", "vce nan?"), 1, probes)
    with pytest.raises(StressError):
        stress.read_output(text.replace("vce 1.1", "vce nan"), 1, probes)
    with pytest.raises(StressError):
        stress.read_output(text.replace("PROBE xdut.xone.xq vce 1.1\n", ""), 1, probes)


def test_worst_picks_the_largest_in_either_order():
    maxima = {("a", "vds"): 3.1, ("b", "vds"): 3.4}
    assert stress.worst(maxima, "vds") == (3.4, "b")
    maxima = {("a", "vds"): 3.4, ("b", "vds"): 3.1}
    assert stress.worst(maxima, "vds") == (3.4, "a")
    with pytest.raises(StressError):
        stress.worst(maxima, "vce")


def test_fails_without_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert stress.main([]) == 1


def test_deck_places_the_train_after_the_two_fixture_crossings(tmp_path):
    environment = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice", "SIGNOFF_VDD": "3.6"}
    probes = [("xfix.xq", "vce", "v(a)-v(b)")]
    deck = tmp_path / "stress.sp"
    stress.write_deck(str(deck), 5.0, 3, environment, "/root", probes)
    text = deck.read_text()
    assert "natis_fixture amp=5.0 amp2=1 tpulse=3.3e-08" in text
    assert "Itrain_d xfix.xsd.anode 0 PULSE(0 40m 8.3e-08 3n 7n 1p 25n)" in text
    assert "Itrain_l xfix.xsl.anode 0 PULSE(0 40m 8.3e-08 3n 7n 1p 25n)" in text
    assert "meas tran held_ped find v(out) at=3.97e-08" in text
    assert "meas tran held_3 find v(out) at=1.397e-07" in text
    assert "tran 20p 1.399e-07 0 20p" in text
    assert "let probe_0 = vecmax(v(a)-v(b))" in text


def quiet_series(offset_of_time, stop):
    """The held output of a quiet run sampled every 5 ns, 1.4 V before the
    overload and offset after it."""
    times = [index * 5e-9 for index in range(int(stop / 5e-9) + 1)]
    outs = [1.4 + (offset_of_time(t) if t > 45e-9 else 0.0) for t in times]
    return times, outs


def test_quiet_recovery_reads_the_offset_at_the_crossings():
    # the offset falls by 1 % of full scale a crossing from 10.5 % at the
    # overload, so crossing 9 (1.5 %) is the last one off and 10 the first back
    def offset(t):
        return max(0.0, 0.105 - 0.01 * (t - 65e-9) / 25e-9)
    times, outs = quiet_series(offset, 1e-6)
    count, last = stress.quiet_recovery(times, outs, 1.0)
    assert count == 10
    assert last == pytest.approx(0.0)
    count, _ = stress.quiet_recovery(times, [1.4 + 2 * (out - 1.4) for out in outs], 2.0)
    assert count == 10
    count, _ = stress.quiet_recovery(times, outs, 0.4)
    assert count == 11


def test_quiet_recovery_that_never_comes_and_one_with_the_sign_swapped():
    times, outs = quiet_series(lambda t: -0.05, 1e-6)
    count, last = stress.quiet_recovery(times, outs, 1.0)
    assert count is None
    assert last == pytest.approx(-0.05)
    times, outs = quiet_series(lambda t: 0.02 if 300e-9 < t < 320e-9 else 0.0, 1e-6)
    assert stress.quiet_recovery(times, outs, 1.0)[0] == 11


def test_quiet_recovery_rejects_short_or_garbled_runs(tmp_path):
    with pytest.raises(StressError):
        stress.quiet_recovery([0.0, 1e-7], [1.0, 1.0], 1.0)
    with pytest.raises(StressError):
        stress.quiet_recovery([0.0, 2e-7, 1e-7, 3e-7], [1.0] * 4, 1.0)
    with pytest.raises(StressError):
        stress.quiet_recovery([0.0, 1e-6], [1.0, 1.0], 0.0)
    path = tmp_path / "quiet.txt"
    path.write_text("time v(out)\n0 1.4\n1e-9 x\n")
    with pytest.raises(StressError):
        stress.read_table(str(path))
    path.write_text("time v(out)\n0 1.4\n1e-9 1.4\n")
    assert stress.read_table(str(path)) == ([0.0, 1e-9], [1.4, 1.4])
    with pytest.raises(StressError):
        stress.read_table(str(tmp_path / "absent.txt"))
