import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "logic"))
sys.path.insert(0, str(ROOT))
import logic_bench  # noqa: E402
import test_pll_ctrl as cases  # noqa: E402
from logic_bench import BenchError  # noqa: E402

RESULTS = """<testsuites name="results">
  <testsuite name="all" package="all" tests="3" failures="1">
    <testcase name="cold_start" classname="test_pll_ctrl" time="10.0"/>
    <testcase name="bin_changes" classname="test_pll_ctrl" time="20.0">
      <failure message="2 failed checks, first: bin 3: cal_err 1 at lock, not 0"/>
    </testcase>
    <testcase name="invalid_bin" classname="test_pll_ctrl" time="3.0"/>
  </testsuite>
</testsuites>
"""


def write(folder, name, text):
    path = Path(folder) / name
    path.write_text(text)
    return path


def record(folder, name, misses, checks=10, figures=None):
    write(folder, f"{name}.json", json.dumps({"case": name, "checks": checks, "misses": misses,
                                              "figures": figures or {}}))


def test_case_results(tmp_path):
    results = logic_bench.case_results(write(tmp_path, "results.xml", RESULTS))
    assert results == {"cold_start": True, "bin_changes": False, "invalid_bin": True}


@pytest.mark.parametrize("text", ["<testsuites><testsuite", "<testsuites/>",
                                  "<testsuites><testsuite><testcase/></testsuite></testsuites>"])
def test_garbled_or_empty_results_fail(tmp_path, text):
    with pytest.raises(BenchError):
        logic_bench.case_results(write(tmp_path, "results.xml", text))


def test_missing_results_fail(tmp_path):
    with pytest.raises(BenchError, match="no results"):
        logic_bench.case_results(tmp_path / "results.xml")


def test_summary_counts_failed_checks(tmp_path):
    results = logic_bench.case_results(write(tmp_path, "results.xml", RESULTS))
    record(tmp_path, "cold_start", [], checks=147)
    record(tmp_path, "bin_changes", ["one", "two"])
    records = logic_bench.read_records(tmp_path, results)
    failures, lines = logic_bench.summary(results, records)
    # invalid_bin left no record, which counts as one failure
    assert failures == 3
    assert "case_cold_start_failures = 0" in lines
    assert "case_bin_changes_failures = 2" in lines
    assert "invalid_bin: miss: the case left no record" in lines
    assert "cold_start: met, 147 checks" in lines


def test_a_failed_case_without_misses_still_fails(tmp_path):
    results = {"bin_changes": False}
    record(tmp_path, "bin_changes", [])
    failures, _ = logic_bench.summary(results, logic_bench.read_records(tmp_path, results))
    assert failures == 1


def test_garbled_record_fails(tmp_path):
    write(tmp_path, "cold_start.json", "{\"case\": ")
    with pytest.raises(BenchError):
        logic_bench.read_records(tmp_path, ["cold_start"])
    write(tmp_path, "cold_start.json", json.dumps({"case": "cold_start"}))
    with pytest.raises(BenchError, match="misses"):
        logic_bench.read_records(tmp_path, ["cold_start"])


def changes(*values):
    return [{"from": k, "to": k + 1, "residue": 0.005, "relock_us": value}
            for k, value in enumerate(values)]


@pytest.mark.parametrize("order", [(1.2, 1.7), (1.7, 1.2)])
def test_relock_figures_take_the_worst(order):
    records = {"relock_time": {"misses": [], "figures": {
        "changes": changes(*order, None),
        "cold_start": [{"cold_start_us": 3.4}, {"cold_start_us": 3.1}]}}}
    worst, which, cold, unsettled = logic_bench.relock_figures(records)
    assert worst == 1.7
    assert which == f"bin {order.index(1.7)} to bin {order.index(1.7) + 1}, residue +0.500%"
    assert cold == 3.4
    assert unsettled == 1


def test_relock_figures_need_a_settled_change():
    records = {"relock_time": {"misses": [], "figures": {
        "changes": changes(None), "cold_start": [{"cold_start_us": 3.4}]}}}
    with pytest.raises(BenchError, match="no bin change"):
        logic_bench.relock_figures(records)


def test_output_folder(tmp_path):
    assert logic_bench.output_folder(environ={"SIGNOFF_DIR": str(tmp_path)}) == tmp_path / "logic"
    assert logic_bench.output_folder(tmp_path / "run", environ={}) == tmp_path / "run"
    with pytest.raises(BenchError, match="inside"):
        logic_bench.output_folder(ROOT / "benches", environ={})


def test_bin_tour_changes_every_pair_once():
    tour = cases.bin_tour()
    assert len(tour) == 42 == len(set(tour))
    assert all(a != b for a, b in tour)
    assert all(tour[k][1] == tour[k + 1][0] for k in range(len(tour) - 1))
    assert tour[0][0] == 0


def test_pump_table(tmp_path):
    lines = [f"    8'b{b:03b}_{band:04b}_{half}: pump_code = 6'd{(b + band + half) % 64};"
             for b in range(7) for band in range(16) for half in (0, 1)]
    table = cases.pump_table(write(tmp_path, "pump_codes.svh", "\n".join(lines)))
    assert table[(6, 15, 1)] == 22 and table[(2, 3, 0)] == 5
    with pytest.raises(ValueError, match="pump codes"):
        cases.pump_table(write(tmp_path, "short.svh", "\n".join(lines[:-1])))


def plant_text():
    # one setting of sixteen bands 4% apart, band 15 at 5.22 GHz at mid-supply
    levels, vdd = [0.30, 0.40, 0.50, 0.60, 0.70], 0.70
    rows = [[2.9e9 * 1.04 ** band + 2.5e9 * (level - 0.5) * vdd for level in levels]
            for band in range(16)]
    band15 = [2.9e9 * 1.04 ** 15 * 1.2 ** (s - 4) for s in range(8)]
    band0 = [2.9e9 * 1.2 ** (s - 4) for s in range(8)]
    gains = [10e-6 + 0.6e-6 * code for code in range(64)]
    return "\n".join([
        'corner = "tt"', f"vdd = {vdd}", "temp = 25", "f_ref = 250e6", "res_scale = 1.0",
        "cap_scale = 1.0", "[ring]", f"levels = {levels}", "[ring.setting.4]",
        f"frequency = {rows}", "[ring.pick]", f"band15_mid = {band15}", f"band0_mid = {band0}",
        "[pump]", f"gain = {gains}", "[loop]", "r = 9e3", "c1 = 22e-12", "c2 = 0.9e-12",
        "delay = 30e-12", "[fll]", "rate = 1.0e7", "slew = 0.05e9", "trim_step = 0.00125",
        "offset = 0.013", "residue = 0.005", "read_margin = 0.01"]) + "\n"


def test_one_case_in_the_simulator(tmp_path):
    plants = tmp_path / "plant"
    plants.mkdir()
    write(plants, "tt.toml", plant_text())
    results, records = logic_bench.simulate(tmp_path / "run", plants=plants,
                                            cases=["invalid_bin"])
    failures, lines = logic_bench.summary(results, records)
    assert results == {"invalid_bin": True}, lines
    assert failures == 0 and records["invalid_bin"]["checks"] > 10
