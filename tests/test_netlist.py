import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "netlist"

spec = importlib.util.spec_from_file_location("netlist", ROOT / "cells" / "netlist.py")
netlist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(netlist)



def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("N")}


def value(line, key):
    return float(re.search(rf"\b{key}=(\S+)", line).group(1))


def test_junction_scales_with_fins():
    one_area, one_perimeter = netlist.junction(1)
    three_area, three_perimeter = netlist.junction(3)
    assert one_area == pytest.approx(27e-9 * 34e-9)
    assert one_perimeter == pytest.approx(2 * (27e-9 + 34e-9))
    assert three_area == pytest.approx(3 * one_area)
    assert three_perimeter == pytest.approx(3 * one_perimeter)


def test_wire_load_on_internal_nets_only():
    text = """.subckt cell vdd vss a y
N1 mid a vss vss nmos_lvt l=20n nfin=2
N2 mid a vdd vdd pmos_lvt l=20n nfin=4
C1 mid y {1f * cap_scale}
R1 y vss {1k * res_scale}
.ends
"""
    out = netlist.add_parasitics(text)
    wires = [line for line in out.splitlines() if line.startswith("Cwire")]
    assert wires == ["Cwire0 mid 0 {0.15f * wire_scale}"]
    two, four = devices(out)["N1"], devices(out)["N2"]
    assert value(four, "asej") == pytest.approx(2 * value(two, "asej"), rel=1e-3)
    assert value(two, "adej") == pytest.approx(2 * 27e-9 * 34e-9, rel=1e-3)
    assert value(two, "pdej") == pytest.approx(value(two, "psej"))


def test_ports_in_either_case_are_not_loaded():
    text = ".subckt cell VDD vss A\nN1 A A vss vss nmos_lvt l=20n nfin=1\nN2 A a VDD VDD pmos_lvt l=20n nfin=1\n.ends\n"
    out = netlist.add_parasitics(text)
    assert "Cwire" not in out


@pytest.mark.parametrize("text, message", [
    (".subckt c a b\nN1 a b b b nmos_lvt l=20n\n.ends\n", "fin count"),
    (".subckt c a b\nN1 a b b b nmos_lvt l=20n nfin=0\n.ends\n", "no fins"),
    (".subckt c a b\nN1 a b b b nmos_lvt l=20n nfin={k}\n.ends\n", "fin count"),
    (".subckt c a b\nN1 a b nmos_lvt nfin=2\n.ends\n", "four terminals"),
    (".subckt c a b\nV1 a b 0.7\n.ends\n", "not allowed"),
    (".subckt c a b\nN1 a b b b nmos_lvt l=20n nfin=2\n", "no .ends"),
    ("N1 a b b b nmos_lvt l=20n nfin=2\n", "outside"),
    ("", "no .subckt"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.add_parasitics(text)


def test_schematic_builds(tmp_path):
    netlist.build([CASES / "two_stage.sch"], tmp_path, netlist.HERE / "xschemrc")
    out = (tmp_path / "two_stage.spice").read_text()
    assert ".subckt two_stage vdd vss in out" in out
    lines = devices(out)
    assert lines["N1"].split()[1:5] == ["mid", "in", "vss", "vss"]
    assert value(lines["N2"], "asej") == pytest.approx(3 * 27e-9 * 34e-9, rel=1e-3)
    assert [l for l in out.splitlines() if l.startswith("Cwire")] == ["Cwire0 mid 0 {0.15f * wire_scale}"]
    assert "{2f * cap_scale}" in out and "{1k * res_scale}" in out


def test_schematic_without_fins_fails(tmp_path):
    with pytest.raises(netlist.NetlistError):
        netlist.build([CASES / "no_fins.sch"], tmp_path, netlist.HERE / "xschemrc")


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(netlist.NetlistError):
        netlist.build([CASES / "absent.sch"], tmp_path, netlist.HERE / "xschemrc")


def test_unreadable_symbol_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="instances drawn"):
        netlist.build([CASES / "unknown_symbol.sch"], tmp_path, netlist.HERE / "xschemrc")
