# ------------------------------------------------------------------------------
# test_netlist.py: wire loads added to xschem netlists
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("netlist", Path(__file__).resolve().parent.parent / "tools" / "netlist.py")
netlist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(netlist)

XSCHEM = """** sch_path: /x/pll_stage.sch
.subckt pll_stage_half VDD VSS A Y
N1 mid A VDD VDD pmos_lvt l=40n nfin=4
N2 Y mid VSS VSS nmos_lvt l=40n nfin=2
.ends
.subckt pll_stage VDD VSS IN OUT
*.PININFO VDD:B VSS:B IN:I OUT:O
x1 VDD VSS IN inner pll_stage_half
x2 VDD VSS inner OUT pll_stage_half
C1 inner VSS {2f*cap_scale}
.ends
.end
"""


def loads(text):
    return [line for line in text.splitlines() if line.startswith("Cwire_")]


def test_inner_nets_are_loaded_once_in_each_subcircuit():
    text = netlist.with_wire_loads(XSCHEM, "pll_stage")
    assert loads(text) == ["Cwire_mid mid VSS {0.15f*wire_scale}", "Cwire_inner inner VSS {0.15f*wire_scale}"]
    assert text.count(".subckt") == 2 and text.count(".ends") == 2


def test_a_diode_that_first_names_its_net_loads_it_once():
    body = ["N1 pb pb VDD VDD pmos_lvt l=500n nfin=32", "N2 out pb VDD VDD pmos_lvt l=500n nfin=32"]
    assert netlist.nets(body) == ["pb", "VDD", "out"]


def test_top_goes_last():
    reordered = XSCHEM.replace(".subckt pll_stage_half", ".subckt pll_stage_first", 1)
    reordered = reordered.replace("pll_stage_half", "pll_stage_first")
    text = netlist.with_wire_loads(reordered.replace("** sch_path", "*"), "pll_stage_first")
    assert text.rstrip().endswith(".ends pll_stage_first")


def test_missing_top_raises():
    with pytest.raises(netlist.NetlistError):
        netlist.with_wire_loads(XSCHEM, "pll_other")


@pytest.mark.parametrize("text", [
    ".subckt a VDD VSS\nV1 VDD VSS 1\n.ends\n",
    ".subckt a VDD B\nN1 B B VDD VDD nmos_lvt l=20n nfin=1\n.ends\n",
    ".subckt a VDD VSS\nN1 x x VSS VSS nmos_lvt l=20n nfin=1\n",
    "N1 x x VSS VSS nmos_lvt l=20n nfin=1\n",
])
def test_garbled_netlists_raise(text):
    with pytest.raises(netlist.NetlistError):
        netlist.with_wire_loads(text, "a")
