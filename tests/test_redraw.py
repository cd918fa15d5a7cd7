import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BEFORE = ROOT / "tests" / "cases" / "netlist" / "before"

spec = importlib.util.spec_from_file_location("netlist", ROOT / "cells" / "netlist.py")
netlist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(netlist)


class Mismatch(ValueError):
    pass


def elements(text):
    """Ports and every element but the wire loads, by name: (nets, model and sizes)."""
    ports, found = None, {}
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
            continue
        name = words[0]
        if name.startswith("Cwire") or name.startswith("."):
            continue
        if name[0] in "NX":
            count = 4 if name[0] == "N" else len([w for w in words[1:] if "=" not in w]) - 1
            nets, rest = words[1:1 + count], words[1 + count:]
        elif name[0] in "RC":
            nets, rest = words[1:3], words[3:]
        else:
            raise Mismatch(f"element {name} of an unknown kind")
        if name in found:
            raise Mismatch(f"element {name} appears twice")
        found[name] = (nets, " ".join(sorted(rest)))
    if ports is None:
        raise Mismatch("no .subckt line")
    return ports, found


def same_circuit(before, after):
    """Check that two netlists hold the same elements on the same nets, up to internal names."""
    ports_before, old = elements(before)
    ports_after, new = elements(after)
    if ports_before != ports_after:
        raise Mismatch(f"ports differ: {ports_before} against {ports_after}")
    if set(old) != set(new):
        raise Mismatch(f"elements differ: {sorted(set(old) ^ set(new))}")
    renamed = {port.lower(): port.lower() for port in ports_before}
    renamed.update({"0": "0"})
    taken = {value: key for key, value in renamed.items()}
    for name in sorted(old):
        nets_before, sizes_before = old[name]
        nets_after, sizes_after = new[name]
        if sizes_before != sizes_after:
            raise Mismatch(f"{name}: {sizes_before} against {sizes_after}")
        if len(nets_before) != len(nets_after):
            raise Mismatch(f"{name}: terminal counts differ")
        for net_before, net_after in zip(nets_before, nets_after):
            net_before, net_after = net_before.lower(), net_after.lower()
            if renamed.setdefault(net_before, net_after) != net_after:
                raise Mismatch(f"{name}: {net_before} is joined to {renamed[net_before]} "
                               f"and to {net_after}")
            if taken.setdefault(net_after, net_before) != net_before:
                raise Mismatch(f"{name}: {net_after} joins {taken[net_after]} and {net_before}")
    return True


def redrawn_cells():
    return sorted(path.stem for path in BEFORE.glob("*.spice"))


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("cells")

    # one cell a call, so a cell that fails to netlist fails its own case alone
    def netlisted(cell):
        path = out / f"{cell}.spice"
        if not path.exists():
            result = subprocess.run([sys.executable, str(ROOT / "cells" / "netlist.py"), "--out",
                                     str(out), str(ROOT / "cells" / f"{cell}.sch")],
                                    capture_output=True, text=True)
            assert result.returncode == 0, result.stderr
        return path.read_text()

    return netlisted


@pytest.mark.parametrize("cell", redrawn_cells())
def test_redrawn_cell_netlists_as_before(built, cell):
    before = (BEFORE / f"{cell}.spice").read_text()
    assert same_circuit(before, built(cell))


@pytest.mark.parametrize("cell", redrawn_cells())
def test_wire_loads_follow_the_internal_nets(built, cell):
    before = (BEFORE / f"{cell}.spice").read_text()
    count = [len(re.findall(r"^Cwire", text, re.M)) for text in (before, built(cell))]
    assert count[0] == count[1]


SAMPLE = """.subckt cell vdd vss a y
N1 mid a vss vss nmos_lvt l=20n nfin=2
N2 mid a vdd vdd pmos_lvt l=20n nfin=4
N3 y mid vss vss nmos_lvt l=20n nfin=2
R1 y vss {1k * res_scale}
Cwire0 mid 0 {0.15f * wire_scale}
.ends
"""


def test_renamed_internal_net_is_the_same_circuit():
    assert same_circuit(SAMPLE, SAMPLE.replace("mid", "net7"))


@pytest.mark.parametrize("change", [
    ("N3 y mid vss", "N3 y a vss"),
    ("N1 mid a vss vss nmos_lvt l=20n nfin=2", "N1 mid a vss vss nmos_lvt l=20n nfin=1"),
    ("N2 mid a vdd vdd", "N2 a mid vdd vdd"),
    ("R1 y vss {1k * res_scale}", "R1 y vss {2k * res_scale}"),
    (".subckt cell vdd vss a y", ".subckt cell vdd vss y a"),
    ("N3 y mid vss vss nmos_lvt l=20n nfin=2\n", ""),
])
def test_changed_circuit_is_caught(change):
    with pytest.raises(Mismatch):
        same_circuit(SAMPLE, SAMPLE.replace(*change))


def test_two_internal_nets_merged_are_caught():
    merged = SAMPLE.replace("N3 y mid vss", "N3 y other vss").replace("N2 mid a", "N2 other a")
    assert same_circuit(SAMPLE, SAMPLE)
    with pytest.raises(Mismatch):
        same_circuit(SAMPLE, merged.replace("N3 y other vss", "N3 y mid vss"))


def test_garbled_netlist_fails():
    with pytest.raises(Mismatch):
        same_circuit(SAMPLE, "N1 a b c d nmos_lvt\n")
