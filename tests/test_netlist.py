# ----------------------------------------------------------------------------
# test_netlist.py    flattening, loop breaks and resistor multipliers
# ----------------------------------------------------------------------------

import pytest

from measure import MeasureError
from measure.netlist import broken_cell, flatten, read_subcircuits, resistor_multipliers, without_cell
from measure.shunt_loop import main as shunt_loop

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"

EXTRACTED = """\
* flat cell as an extraction writes it
.subckt core in vdd vss
X0 out in vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.04 pd=7.78 as=1.04 ps=7.78 w=1.8 l=0.15
X1 vss in out vss sky130_fd_pr__nfet_01v8_lvt ad=1.04 pd=7.78 as=1.04 ps=7.78 w=1.8 l=0.15
X2 out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.2 l=0.35 m=2
X3 ref xcopy_rin vss vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=0.15
X4 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1.8 l=0.15
C0 in vss 12.5f
C1 out in 0.8f
.ends
"""


@pytest.fixture
def hierarchy(cases):
    return (cases / "hier_core.spice").read_text()


# ----------------------------------------------------------------------------
# Flattening
# ----------------------------------------------------------------------------

def test_flatten_names_inner_nets(hierarchy):
    flat = flatten(read_subcircuits(hierarchy), "top")
    assert "xxamp_x1_xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=0.15 ad=1.04 as=1.04 pd=7.78 ps=7.78" in flat
    assert "xxcopy_xamp_x2_xp ref xcopy_rin vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14.4 l=0.35" in flat
    assert "cxcopy_xamp_c_wire ref vss 10f" in flat
    assert len([line for line in flat if NFET in line or PFET in line]) == 11


def test_flatten_unknown_cell_fails(hierarchy):
    with pytest.raises(MeasureError):
        flatten(read_subcircuits(hierarchy), "absent")


def test_flatten_port_count_fails():
    text = ".subckt a x y\n.ends a\n.subckt b x\nxa x a\n.ends b\n"
    with pytest.raises(MeasureError):
        flatten(read_subcircuits(text), "b")


# ----------------------------------------------------------------------------
# Breaks
# ----------------------------------------------------------------------------

def test_core_drains_opened(hierarchy):
    lines, moved = broken_cell(hierarchy, "top", "in", "out", {NFET: 8.2, PFET: 28.8})
    assert lines[0] == ".subckt top in nbias vdd vss out_drain out"
    assert moved == pytest.approx({NFET: 8.2, PFET: 28.8})
    assert "xxamp_x2_xp out_drain in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14.4 l=0.35" in lines
    assert "xflip vss in out_drain vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15" in lines
    # Rf, the clamps and the wire stay on the output net
    assert "xrf in out vss sky130_fd_pr__res_high_po_1p41 l=5.74" in lines
    assert "xclamp in in out vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15" in lines
    assert "xclamp_flip out in in vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15" in lines


def test_replica_drains_opened(hierarchy):
    lines, moved = broken_cell(hierarchy, "top", "xcopy_rin", "ref", {NFET: 7.2, PFET: 28.8})
    assert lines[0] == ".subckt top in nbias vdd vss ref_drain ref"
    assert "xxcopy_xamp_x1_xn ref_drain xcopy_rin vss vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=0.15 ad=1.04 as=1.04 pd=7.78 ps=7.78" in lines
    # the fixed sink is gated by nbias and stays
    assert "xxcopy_xs xcopy_rin nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4" in lines


def test_extracted_fingers_and_multiplier():
    lines, moved = broken_cell(EXTRACTED, "core", "in", "out", {NFET: 3.6, PFET: 14.4})
    assert moved == pytest.approx({NFET: 3.6, PFET: 14.4})
    assert "X1 vss in out_drain vss sky130_fd_pr__nfet_01v8_lvt ad=1.04 pd=7.78 as=1.04 ps=7.78 w=1.8 l=0.15" in lines
    assert "C1 out in 0.8f" in lines
    assert "X4 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1.8 l=0.15" in lines


@pytest.mark.parametrize("expected", [
    {NFET: 1.8, PFET: 14.4},
    {NFET: 7.2, PFET: 14.4},
    {NFET: 3.6},
    {NFET: 3.6, PFET: 14.4, "sky130_fd_pr__nfet_01v8": 4.0},
])
def test_wrong_width_fails(expected):
    with pytest.raises(MeasureError):
        broken_cell(EXTRACTED, "core", "in", "out", expected)


def test_wrong_net_fails():
    with pytest.raises(MeasureError):
        broken_cell(EXTRACTED, "core", "in", "tia_out", {NFET: 3.6, PFET: 14.4})


def test_output_port_cannot_be_opened():
    with pytest.raises(MeasureError):
        broken_cell(EXTRACTED, "core", "in", "vdd", {PFET: 14.4})


def test_without_cell_keeps_the_rest(hierarchy):
    rest = read_subcircuits(without_cell(hierarchy, "top"))
    assert sorted(rest) == ["amp", "copy", "finger"]


@pytest.mark.parametrize("text", [
    ".subckt a x\nxn x x x x sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15\n",
    ".ends a\n",
    ".subckt a x\n.subckt b y\n.ends b\n.ends a\n",
    "+ w=1\n",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(MeasureError):
        broken_cell(text, "a", "x", "x", {NFET: 1.0})


# ----------------------------------------------------------------------------
# Command bench
# ----------------------------------------------------------------------------

def test_command_without_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER"):
        monkeypatch.delenv(name, raising=False)
    code = shunt_loop(["deck.sp", "--cell", "core", "--gate", "in", "--drain", "out",
                       "--expect", f"{NFET}=3.6", "--data", "loop.dat"])
    assert code == 1
    assert capsys.readouterr().out == ""


def test_command_with_bad_expectation_fails(capsys):
    code = shunt_loop(["deck.sp", "--cell", "core", "--gate", "in", "--drain", "out",
                       "--expect", "3.6", "--data", "loop.dat"])
    assert code == 1


# ----------------------------------------------------------------------------
# Resistor multipliers
# ----------------------------------------------------------------------------

def test_resistor_multiplier_found():
    text = ("xr1 a b vss sky130_fd_pr__res_high_po_1p41 l=5.74\n"
            "xr2 a b vss sky130_fd_pr__res_high_po_1p41 l=5.74 m=2\n"
            "xn a b c d sky130_fd_pr__nfet_01v8 w=1 l=1 m=2\n"
            "XR3 a b vss sky130_fd_pr__res_high_po_0p35\n+ l=10 M=3\n")
    assert resistor_multipliers(text) == ["xr2", "XR3"]


def test_multipliers_command(measure, tmp_path):
    (tmp_path / "clean.spice").write_text("xr1 a b vss sky130_fd_pr__res_high_po_1p41 l=5.74\n")
    (tmp_path / "dirty.spice").write_text("xr1 a b vss sky130_fd_pr__res_high_po_1p41 l=5.74 m=2\n")
    assert measure("multipliers", "clean.spice").figures == {"resistors_with_m": 0}
    measure("multipliers", "clean.spice", "dirty.spice").assert_failed()
    measure("multipliers", "absent.spice").assert_failed()
