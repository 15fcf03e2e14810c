# ============================================================================
# test_nodesets.py   operating-point nodesets written from rawfiles
# ============================================================================

import pytest

from licwave import netlist
from licwave.spdata import BenchDataError

def test_only_the_instance_and_its_pins_are_kept():
    volts = {"iref": 0.87, "vdd": 2.5, "xdut.xrf.vcas2": 2.04, "xrf.vcas2": 1.0,
             "n.xdut.xrf.xq1.nsg13#bi": 0.3, "xdut.xrf.xq1.t": 0.4, "code_in0": 1.2}
    assert netlist.circuit_nodes(volts, "xdut") == {"iref": 0.87, "xdut.xrf.vcas2": 2.04, "xdut.xrf.xq1.t": 0.4}
    assert netlist.circuit_nodes(volts, "xrf") == {"iref": 0.87, "xrf.vcas2": 1.0}

def test_each_state_gets_its_own_branch():
    entries = [({"vdd": 2.25, "optemp": -40.0, "code": 0}, {"xdut.a": 1.25, "iref": 0.8}),
               ({"vdd": 2.25, "optemp": 85.0, "code": 0}, {"xdut.a": 1.0})]
    lines = netlist.nodeset_file("licwave.nodeset", entries).splitlines()
    body = [line for line in lines if not line.startswith("*")]
    assert body == [
        ".if (abs(code-(0))<0.01 && abs(optemp-(-40))<0.01 && abs(vdd-(2.25))<0.01)",
        ".nodeset v(iref)=0.8 v(xdut.a)=1.25",
        ".elseif (abs(code-(0))<0.01 && abs(optemp-(85))<0.01 && abs(vdd-(2.25))<0.01)",
        ".nodeset v(xdut.a)=1",
        ".endif"]

def test_an_empty_file_holds_no_branch():
    assert not [line for line in netlist.nodeset_file("x", []).splitlines() if not line.startswith("*")]

def test_long_groups_are_split():
    volts = {f"xdut.n{k}": k / 10 for k in range(13)}
    lines = netlist.nodeset_lines(volts, per_line=6)
    assert [line.count("v(") for line in lines] == [6, 6, 1]

def test_the_last_parameter_of_a_run_deck_wins(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(".temp 85\n.param vdd=2.5 code=7\n.param vdd=2.25\n.param vdd_logic=1.08\n")
    assert netlist.deck_conditions(deck) == {"optemp": 85.0, "vdd": 2.25, "vdd_logic": 1.08}
    deck.write_text(".param vdd=2.25\n.param vdd_logic=1.08\n")
    with pytest.raises(BenchDataError):
        netlist.deck_conditions(deck)
