import re
import sys
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import loop_bench  # noqa: E402
from spice_run import COST_LINES  # noqa: E402

FIT = {"setting": 4, "band": 10, "f0": 4.74e9, "k1": 3.5e9, "k2": 1.9e9, "centre": 0.35, "vlock": 0.3527,
       "kvco": 3.56e9, "half": 1, "code": 37}


SAMPLER = """.subckt lock_sampler vdd vss ref fb up dn early late
N1 net1 ref vdd vdd pmos_slvt l=20n nfin=1
N2 net1 ref vss vss nmos_slvt l=20n nfin=1
N3 net2 net1 vdd vdd pmos_lvt l=20n nfin=1
N45 net21 up vdd vdd pmos_lvt l=20n nfin=1
N46 net21 up vss vss nmos_lvt l=20n nfin=1
N65 net26 fb vdd vdd pmos_slvt l=20n nfin=1
N109 net46 dn vss vss nmos_lvt l=20n nfin=1
N120 early net2 vss vss nmos_lvt l=20n nfin=1
Cwire0 net1 0 {0.15f * wire_scale}
.ends lock_sampler
"""
CELLS = Path(tempfile.mkdtemp()) / "cells.spice"
CELLS.write_text((ROOT / "tests" / "cases" / "netlist" / "before" / "div2.spice").read_text() + SAMPLER)


class FakeCorner:
    name = "tt"
    vdd = 0.7
    res_scale = 1.0
    cap_scale = 1.0
    root = ROOT
    netlist = CELLS

    def preamble(self):
        return ".include header.spice\n.include cells.spice\n"

    def include(self, relative):
        return f".include {ROOT / relative}\n"


def decks():
    corner = FakeCorner()
    return {
        "ring": loop_bench.ring_deck(corner, 4, 10, 0.35),
        "settle": loop_bench.settling_deck(corner, FIT, 0.3777, -0.0375, 1e-6),
        "transistor": loop_bench.transistor_deck(corner, FIT, 0.3527, 50e-9, 5.6e-9, "late"),
    }


@pytest.mark.parametrize("name", ["ring", "settle", "transistor"])
def test_every_transient_reports_its_cost(name):
    deck = decks()[name]
    assert deck.count(".tran ") == 1
    control = deck[deck.index(".control"):]
    assert control.index("run\n") < control.index(COST_LINES)


@pytest.mark.parametrize("name", ["ring", "settle", "transistor"])
def test_no_shunt_in_a_deck(name):
    deck = decks()[name].lower()
    assert "rshunt" not in deck
    assert "gmin" not in deck


def test_filter_starts_from_one_side_of_its_switches():
    for name in ("settle", "transistor"):
        ic = " ".join(line for line in decks()[name].splitlines()
                      if line.startswith((".ic", ".nodeset")))
        assert loop_bench.INTEGRATOR in ic
        assert "v(vctrl)" not in ic


def subcircuit_ports():
    ports = {}
    for path in (ROOT / "blocks").glob("*.sp"):
        for match in re.finditer(r"^\.subckt\s+(\S+)\s+(.*)$", path.read_text(), re.MULTILINE):
            ports[match.group(1)] = match.group(2).split()
    return ports


@pytest.mark.parametrize("line", [loop_bench.VCO, loop_bench.DIVIDER, loop_bench.BIAS,
                                  loop_bench.DETECTOR, loop_bench.PUMP, loop_bench.FILTER,
                                  loop_bench.FLL])
def test_instances_match_their_blocks(line):
    words = line.split()
    assert len(words) - 2 == len(subcircuit_ports()[words[-1]])


def test_static_sources_only_for_used_nets():
    text = loop_bench.static_sources(FakeCorner(), loop_bench.FILTER)
    assert "Rhold hold_drive hold 1k" in text
    assert "Rfll_en fll_en_drive fll_en 1k" in text
    assert "en_drive 0" not in text.replace("fll_en_drive 0", "")
    assert "band_fast" not in text
    assert "Vensrc en_drive 0 0.7" in loop_bench.static_sources(FakeCorner(), loop_bench.BIAS)


def test_settling_detector_at_ff_ramps_instead_of_a_start():
    corner = FakeCorner()
    corner.name = "ff"
    deck = loop_bench.settling_deck(corner, FIT, 0.3777, -0.0375, 1e-6)
    assert loop_bench.DETECTOR.replace("xpfd vdd 0 ", "xpfd vdd_pfd 0 ") in deck
    assert "vddpfd vdd_pfd 0 pwl(0 0" in deck
    assert "v(up)" not in deck.split(".control")[0]
    assert loop_bench.DETECTOR in decks()["settle"]


@pytest.mark.parametrize("name", ["settle", "transistor"])
def test_detector_clear_is_held_low(name):
    deck = decks()[name]
    assert "Vpfd_rstsrc pfd_rst_drive 0 0.0" in deck
    assert "Rpfd_rst pfd_rst_drive pfd_rst 1k" in deck


def largest_step(name):
    line = next(line for line in decks()[name].splitlines() if line.startswith(".tran "))
    return float(line.split()[4])


def test_steps_of_each_run():
    assert largest_step("transistor") == pytest.approx(2.5e-12, rel=1e-9)
    assert largest_step("ring") == pytest.approx(1 / (50 * 4.75e9), rel=1e-9)
    assert largest_step("settle") == pytest.approx(5e-12, rel=1e-9)


def test_settling_run_writes_c1_for_the_model_start():
    control = decks()["settle"].split(".control")[1]
    assert f"v({loop_bench.INTEGRATOR})" in control


@pytest.mark.parametrize("name", ["settle", "transistor"])
def test_pump_takes_the_code_of_the_table(name):
    deck = decks()[name]
    levels = {k: f"Vicp{k}src icp{k}_drive 0 {0.7 if (37 >> k) & 1 else 0.0}" for k in range(6)}
    for line in levels.values():
        assert line in deck
    assert "b0 b1 b2 b3 en vbias" not in deck


class StartCorner(FakeCorner):
    """Fails the first `failures` runs with the log that ngspice leaves, then succeeds."""

    def __init__(self, folder, failures, message="Error: Transient op failed, timestep too small"):
        self.directory = folder
        self.failures = failures
        self.message = message
        self.decks = []

    def run(self, name, deck, expected=(), *, stops):
        self.decks.append(deck)
        if len(self.decks) <= self.failures:
            (self.directory / f"{name}.log").write_text(self.message + "\n")
            raise loop_bench.SimulationError(f"{name}: ngspice exited with 1")
        return {"done": 1.0}


def test_run_started_moves_to_the_next_start(tmp_path):
    corner = StartCorner(tmp_path, 1)
    assert loop_bench.run_started(corner, FIT, 0.35, 1e-9, 1e-10, "restart") == {"done": 1.0}
    assert len(corner.decks) == 2
    assert ".nodeset v(up)=0 v(dn)=0" in corner.decks[1]
    assert ".options noopiter" in corner.decks[1]
    assert ".options noopiter" not in corner.decks[0]


def test_run_started_fails_when_no_start_converges(tmp_path):
    corner = StartCorner(tmp_path, 9)
    with pytest.raises(loop_bench.SimulationError, match="no operating point on any start"):
        loop_bench.run_started(corner, FIT, 0.35, 1e-9, 1e-10, "restart")
    assert len(corner.decks) == len(loop_bench.OPERATING_POINT_RETRIES) + 1


def test_run_started_does_not_retry_other_failures(tmp_path):
    corner = StartCorner(tmp_path, 1, message="run simulation(s) aborted")
    with pytest.raises(loop_bench.SimulationError, match="exited"):
        loop_bench.run_started(corner, FIT, 0.35, 1e-9, 1e-10, "restart")
    assert len(corner.decks) == 1


@pytest.mark.parametrize("name", ["ring", "transistor"])
def test_ring_takes_the_setting_through_the_gate_resistance(name):
    deck = decks()[name]
    assert "vband_range0src band_range0_drive 0 0.0" in deck
    assert "vband_range1src band_range1_drive 0 0.0" in deck
    assert "vband_range2src band_range2_drive 0 0.7" in deck
    assert "rband_range1 band_range1_drive band_range1 1k" in deck
    assert "Cwire_band_range2 band_range2 0 {1f*wire_scale}" in deck
    assert loop_bench.VCO in deck


def test_ring_deck_of_another_setting():
    deck = loop_bench.ring_deck(FakeCorner(), 3, 10, 0.35)
    assert "vband_range0src band_range0_drive 0 0.7" in deck
    assert "vband_range1src band_range1_drive 0 0.7" in deck
    assert "vband_range2src band_range2_drive 0 0.0" in deck


DIV2 = """.subckt div2 vdd vss clk rst q qb
N7 net1 master vdd vdd pmos_lvt l=20n nfin=2
N8 master_out rst net1 vdd pmos_lvt l=20n nfin=2
N10 master_out rst vss vss nmos_lvt l=20n nfin=1
N17 net2 slave vdd vdd pmos_lvt l=20n nfin=2
N18 q rst net2 vdd pmos_lvt l=20n nfin=2
N20 q rst vss vss nmos_lvt l=20n nfin=1
.ends div2
"""


def test_reset_stacks_of_the_divide_by_two_cell():
    assert loop_bench.reset_stacks(DIV2) == ["net1", "net2"]
    named = FakeCorner.netlist.read_text()
    assert loop_bench.reset_stacks(named) == ["master_out_stack", "q_stack"]
    assert loop_bench.reset_stacks(SAMPLER + DIV2) == ["net1", "net2"]


@pytest.mark.parametrize("netlist", ["", DIV2.replace("div2", "div3"),
                                     DIV2.replace(" rst net", " clk net"),
                                     DIV2.replace("N8 master_out rst net1 vdd pmos_lvt",
                                                  "N8 master_out rst net1 vdd nmos_lvt")
                                     .replace("N18 q rst net2 vdd pmos_lvt", "N18 q rst net2 vdd nmos_lvt")])
def test_reset_stacks_missing_fail(netlist):
    with pytest.raises(loop_bench.SimulationError):
        loop_bench.reset_stacks(netlist)


def test_transistor_deck_starts_the_fll_stacks_at_the_supply():
    ic = next(line for line in decks()["transistor"].splitlines() if line.startswith(".ic"))
    for divider in ("xfll.xdivref", "xfll.xdivfb"):
        for node in ("master_out_stack", "q_stack"):
            assert f"v({divider}.{node})={{vdd}}" in ic
    for node in ("vctrl", "xfll.xdivref.q", "xfll.xdivfb.q"):
        assert f"v({node})=" not in ic


def test_transistor_deck_without_a_readable_netlist_fails(tmp_path):
    corner = FakeCorner()
    corner.netlist = tmp_path / "missing.spice"
    with pytest.raises(loop_bench.SimulationError):
        loop_bench.transistor_deck(corner, FIT, 0.3527, 50e-9, 5.6e-9, "late")


def test_sampler_inputs_keep_the_input_devices_alone():
    text = loop_bench.sampler_inputs(DIV2 + SAMPLER)
    lines = text.splitlines()
    assert lines[0] == ".subckt sampler_inputs vdd vss ref fb up dn early late"
    assert lines[-1] == ".ends"
    devices = [line.split()[0] for line in lines if line.startswith("N")]
    assert devices == ["N1", "N2", "N45", "N46", "N65", "N109"]
    assert "Rhold_early early vss 1k" in lines
    assert "Rhold_late late vss 1k" in lines
    assert not any(line.startswith(("Rhold_ref", "Rhold_up", "Rhold_vdd", "Cwire")) for line in lines)


@pytest.mark.parametrize("netlist", [DIV2, SAMPLER.replace("N109 net46 dn", "N109 net46 net21"),
                                     SAMPLER.replace("lock_sampler", "lock_watcher")])
def test_sampler_inputs_missing_fail(netlist):
    with pytest.raises(loop_bench.SimulationError):
        loop_bench.sampler_inputs(netlist)


def test_settling_run_cuts_the_sampler_to_its_inputs():
    deck = decks()["settle"]
    assert ".subckt sampler_inputs vdd vss ref fb up dn early late" in deck
    assert "lock_sampler" not in deck
    assert "xdetector vdd vss ref fb rst up dn phase_detector" in deck
    assert ".include " + str(ROOT / "blocks" / "pfd.sp") not in deck
    assert ".include " + str(ROOT / "blocks" / "pfd.sp") in decks()["transistor"]
