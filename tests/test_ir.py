# ----------------------------------------------------------------------------
# test_ir.py    finger sources and worst drops of the rail IR bench
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from measure import MeasureError
from measure.ir import (Extraction, cell_nets, chain, find_fingers, ir_figures, main, probe, read_extraction,
                        worst_drops)

NFET  = "sky130_fd_pr__nfet_01v8_lvt"
PFET  = "sky130_fd_pr__pfet_01v8_lvt"
GATES = ["in", "rin"]
ROOT  = Path(__file__).parents[1]


@pytest.fixture
def netlist(cases):
    return (cases / "ir_core.spice").read_text()


def fingers_of(text, gates=GATES):
    return find_fingers(read_extraction(text), gates)


# ----------------------------------------------------------------------------
# Finger sources
# ----------------------------------------------------------------------------

def test_known_fingers_and_sources(netlist):
    found = {finger.device: finger for finger in fingers_of(netlist)}
    assert sorted(found) == ["X0", "X1", "X2", "X3"]
    assert [(found[name].gate, found[name].model, found[name].source, found[name].supply) for name in sorted(found)] == [
        ("in",  NFET, "vss.t0", "vss"),
        ("in",  PFET, "vdd.t0", "vdd"),
        ("rin", NFET, "vss.t2", "vss"),
        ("rin", PFET, "vdd.t2", "vdd"),
    ]


def test_extraction_keeps_pins_and_wiring(netlist):
    extraction = read_extraction(netlist)
    assert extraction.name == "core_flat"
    assert extraction.ports == ["in", "vdd", "vss", "pa_p", "nbias"]
    assert len(extraction.resistors) == 24
    assert len(extraction.devices) == 9


@pytest.mark.parametrize("old, new, message", [
    (".subckt core_flat in vdd vss pa_p nbias", ".subckt core_flat in vdd pa_p nbias", "vss is not a pin"),
    ("R6 vss.n0 vss.t0 39.68", "R6 vss.n0 vss.t0 39.6x8", "not a number"),
    ("R6 vss.n0 vss.t0 39.68", "R6 vss.n0 vss.t0", "has no value"),
    ("R6 vss.n0 vss.t0 39.68", "L6 vss.n0 vss.t0 1n", "no kind handled here"),
    ("core_rin_0.rin", "core_rin_0.rout", "gated by rin"),
    ("R1 vdd.n0 vdd.t0 29.96", "R1 vdd.n0 vdd.x0 29.96", "X1: neither of its diffusions on vdd"),
    ("X0 vss.t0 in.t0 tia_out.t0", "X0 vss.t0 in.t0 vss.t5", "X0: both of its diffusions on vss"),
    ("R18 core_rin_0.rin core_rin_0.rin.t0 2.1", "R18 in core_rin_0.rin.t0 2.1", "in and rin are one net"),
    (".ends", "", "has no .ends"),
])
def test_garbled_netlist_fails(netlist, old, new, message):
    assert old in netlist
    with pytest.raises(MeasureError, match=message):
        fingers_of(netlist.replace(old, new))


def test_rail_without_resistance_fails(netlist):
    lines = [line for line in netlist.splitlines() if not line.startswith(("R0 ", "R1 ", "R2 ", "R3 ", "R4 "))]
    text = "\n".join(lines).replace("vdd.t0", "vdd").replace("vdd.t1", "vdd").replace("vdd.t2", "vdd")
    with pytest.raises(MeasureError, match="vdd has no extracted wiring resistance"):
        fingers_of(text)


def test_two_cells_fail(netlist):
    with pytest.raises(MeasureError, match="found 2"):
        read_extraction(netlist + ".subckt other a b\nR0 a b 1\n.ends\n")


# ----------------------------------------------------------------------------
# Worst drops
# ----------------------------------------------------------------------------

def test_known_figures(netlist):
    drops = {"vss.t0": 0.0210, "vss.t2": 0.0313, "vdd.t0": 0.0225, "vdd.t2": 0.0040}
    figures, notes = ir_figures(fingers_of(netlist), drops, {"vdd_a": 5.5e-3, "vss_a": 5.6e-3})
    assert figures["ir_vdd_mv"] == pytest.approx(22.5)
    assert figures["ir_vss_mv"] == pytest.approx(31.3)
    assert figures["vdd_pin_ma"] == pytest.approx(5.5)
    assert figures["vss_pin_ma"] == pytest.approx(5.6)
    assert figures["fingers"] == 4
    assert notes == ["worst on vdd: X1 gated by in, source vdd.t0, 22.500 mV",
                     "worst on vss: X2 gated by rin, source vss.t2, 31.300 mV"]


@pytest.mark.parametrize("first, second, device", [(0.012, 0.007, "X0"), (0.007, 0.012, "X2")])
def test_worst_picked_in_either_order(netlist, first, second, device):
    fingers = fingers_of(netlist)
    drops = {"vss.t0": first, "vss.t2": second, "vdd.t0": 0.001, "vdd.t2": 0.002}
    for order in (fingers, fingers[::-1]):
        worst = worst_drops(order, drops)
        assert worst["vss"][0].device == device
        assert worst["vss"][1] == pytest.approx(0.012)
        assert worst["vdd"][0].device == "X3"


def test_missing_drop_fails(netlist):
    with pytest.raises(MeasureError, match="no drop read for vdd.t2"):
        worst_drops(fingers_of(netlist), {"vss.t0": 0.01, "vss.t2": 0.01, "vdd.t0": 0.01})


# ----------------------------------------------------------------------------
# Deck nets
# ----------------------------------------------------------------------------

def test_chain_around_the_core():
    includes, lines, nets = chain(ROOT / "design" / "temvor.spice", "core")
    assert [path.name for path in includes] == ["restore.spice", "out_buffer.spice"]
    assert nets["nbias"] == "ib_ota"
    assert nets["lo"] == "lo"
    assert not any(line.split()[-1] == "core" for line in lines)
    assert "xrestore outp outn in ib_ota vdd 0 restore" in lines


@pytest.mark.parametrize("ports, unconnected", [
    (["in", "vdd", "vss", "pa_p", "pa_n", "ib_tail", "nbias"], ["lo"]),
    (["in", "pa_p", "pa_n", "nbias", "ib_tail", "lo", "vdd", "vss"], []),
])
def test_layout_pins_by_name(ports, unconnected):
    schematic = {"in": "in", "pa_p": "pa_p", "pa_n": "pa_n", "nbias": "ib_ota", "ib_tail": "ib_tail",
                 "lo": "lo", "vdd": "vdd", "vss": "0"}
    extraction = Extraction("core_flat", ports, [], [])
    nets, missing = cell_nets(extraction, schematic)
    assert nets == [{"vdd": "core_vdd", "vss": "core_vss"}.get(port, schematic[port]) for port in ports]
    assert missing == unconnected
    assert probe("vdd", extraction, nets) == "v(core_vdd)"
    assert probe("vdd.t4", extraction, nets) == "v(xcore.vdd.t4)"


def test_layout_pin_unknown_to_the_schematic_fails():
    with pytest.raises(MeasureError, match="pin clamp_en"):
        cell_nets(Extraction("core_flat", ["in", "vdd", "vss", "clamp_en"], [], []), {"in": "in"})


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_missing_layout_leaves_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    code = main(["--gds", str(tmp_path / "core.gds"), "--cell", "core",
                 "--top", str(ROOT / "design" / "temvor.spice"), "--gate", "in", "--gate", "rin"])
    captured = capsys.readouterr()
    assert code == 1
    assert captured.out == ""
    assert "layout not found" in captured.err
