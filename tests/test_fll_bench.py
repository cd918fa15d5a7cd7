import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import fll_bench  # noqa: E402
from spice_run import SimulationError  # noqa: E402


def test_lock_offset_known_answer():
    assert fll_bench.lock_offset(0.1e-6, 10e-6) == pytest.approx(0.01)
    assert fll_bench.lock_offset(-0.2e-6, 10e-6) == pytest.approx(-0.02)


@pytest.mark.parametrize("servo,reference", [(1e-7, 0.0), (1e-7, -1e-5), (float("nan"), 1e-5),
                                             (1e-7, float("inf"))])
def test_lock_offset_rejects_bad_currents(servo, reference):
    with pytest.raises(ValueError):
        fll_bench.lock_offset(servo, reference)


def test_worst_keeps_sign_and_index_in_both_orders():
    assert fll_bench.worst([0.01, -0.03, 0.02]) == (-0.03, 1)
    assert fll_bench.worst([-0.03, 0.01]) == (-0.03, 0)
    assert fll_bench.worst([0.01, -0.03]) == (-0.03, 1)
    assert fll_bench.worst([0.004, 0.002]) == (0.004, 0)
    assert fll_bench.worst([0.002, 0.004]) == (0.004, 1)


@pytest.mark.parametrize("bad", [[], [0.01, float("nan")], [0.01, None], ["0.01"]])
def test_worst_rejects_missing_or_garbled_values(bad):
    with pytest.raises(ValueError):
        fll_bench.worst(bad)


def test_search_codes_known_answer():
    # offset zero between codes 77 and 78: every code above reads 1
    signs = [1 if code >= 78 else 0 for code in (128, 64, 96, 80, 72, 76, 78, 77)]
    read, code = fll_bench.search_codes(signs)
    assert read == [128, 64, 96, 80, 72, 76, 78, 77]
    assert code == 77


def test_search_codes_at_both_ends():
    assert fll_bench.search_codes([1] * 8) == ([128, 64, 32, 16, 8, 4, 2, 1], 0)
    assert fll_bench.search_codes([0] * 8)[1] == 255


def test_search_codes_every_threshold():
    for zero in range(256):
        signs, code = [], 0
        for bit in range(7, -1, -1):
            trial = code | 1 << bit
            signs.append(int(trial > zero))
            code = trial if trial <= zero else code
        assert fll_bench.search_codes(signs)[1] == zero


@pytest.mark.parametrize("signs", [[0] * 7, [0] * 9, [0, 1, 2, 0, 0, 0, 0, 0], [0.5] + [0] * 7])
def test_search_codes_rejects_garbled_reads(signs):
    with pytest.raises(ValueError):
        fll_bench.search_codes(signs)


def trim_figures(signs, codes=None, final=None):
    read, code = fll_bench.search_codes(signs)
    figures = {"final_code": code if final is None else final}
    for k, (sign, value) in enumerate(zip(signs, codes or read)):
        figures.update({f"sign_read{k}": sign, f"code_read{k}": value, f"out_read{k}": 0.01})
    return figures


def test_search_figures_accepts_the_logic_search():
    signs = [1, 0, 0, 1, 0, 1, 1, 0]
    assert fll_bench.search_figures(trim_figures(signs))[3] == fll_bench.search_codes(signs)[1]


def test_search_figures_rejects_a_deck_that_strayed():
    signs = [1, 0, 0, 1, 0, 1, 1, 0]
    with pytest.raises(ValueError, match="search gives"):
        fll_bench.search_figures(trim_figures(signs, final=100))
    codes = fll_bench.search_codes(signs)[0]
    codes[2] += 1
    with pytest.raises(ValueError, match="search gives"):
        fll_bench.search_figures(trim_figures(signs, codes=codes))


def test_search_figures_rejects_a_missing_read():
    figures = trim_figures([0] * 8)
    del figures["sign_read5"]
    with pytest.raises(ValueError, match="sign_read5"):
        fll_bench.search_figures(figures)


def test_latch_spread_known_answer_in_both_orders():
    assert fll_bench.latch_spread([3e-3, -4e-3]) == pytest.approx((math.sqrt(12.5) * 1e-3, 4e-3))
    assert fll_bench.latch_spread([-4e-3, 3e-3]) == pytest.approx((math.sqrt(12.5) * 1e-3, 4e-3))


@pytest.mark.parametrize("bad", [[], [1e-3], [1e-3, float("nan")], [1e-3, None]])
def test_latch_spread_rejects_garbled_offsets(bad):
    with pytest.raises(ValueError):
        fll_bench.latch_spread(bad)


def test_band_step_takes_the_smaller_neighbour_in_both_orders():
    assert fll_bench.band_step({9: 4.5e9, 10: 4.75e9, 11: 5.0e9}, 10) == pytest.approx(0.25 / 4.75)
    assert fll_bench.band_step({9: 4.4e9, 10: 4.75e9, 11: 4.95e9}, 10) == pytest.approx(0.2 / 4.75)
    assert fll_bench.band_step({14: 4.5e9, 15: 4.75e9}, 15) == pytest.approx(0.25 / 4.75)


@pytest.mark.parametrize("reads, band", [({9: 1.0, 11: 1.1}, 10), ({10: 1.0}, 10),
                                         ({9: 1.0, 10: 1.0}, 10)])
def test_band_step_rejects_missing_reads(reads, band):
    with pytest.raises(ValueError):
        fll_bench.band_step(reads, band)


def ramps(slope, cycles=12, start=0.0):
    return [start + slope * (k + 1) for k in range(cycles)]


def test_shortest_read_known_answer():
    # 2 mV a cycle against a 9 mV margin: the fifth cycle is the first clear one
    runs = [(1, ramps(2e-3)), (-1, ramps(-3e-3))]
    assert fll_bench.shortest_read(runs, 9e-3, 4) == 4 + 5


def test_shortest_read_takes_the_slowest_run_in_both_orders():
    fast, slow = (1, ramps(4e-3)), (-1, ramps(-1e-3))
    assert fll_bench.shortest_read([fast, slow], 6e-3, 4) == 4 + 6
    assert fll_bench.shortest_read([slow, fast], 6e-3, 4) == 4 + 6


def test_shortest_read_needs_the_right_side():
    # a run that swings the wrong way never clears, whatever its size
    with pytest.raises(ValueError, match="no read"):
        fll_bench.shortest_read([(1, ramps(-5e-3)), (-1, ramps(-5e-3))], 1e-3, 4)


def test_shortest_read_waits_for_a_run_that_dips_back():
    dipping = ramps(3e-3)
    dipping[6] = 0.0
    assert fll_bench.shortest_read([(1, dipping)], 5e-3, 2) == 2 + 8


@pytest.mark.parametrize("runs, margin", [([], 1e-3), ([(1, ramps(1e-3))], 0.0),
                                          ([(0, ramps(1e-3))], 1e-3),
                                          ([(1, ramps(1e-3)), (1, ramps(1e-3, 5))], 1e-3),
                                          ([(1, [1e-3, float("nan")])], 1e-3)])
def test_shortest_read_rejects_garbled_runs(runs, margin):
    with pytest.raises(ValueError):
        fll_bench.shortest_read(runs, margin, 4)


def test_trim_deck_follows_the_block():
    fll_bench.check_servo_deck((ROOT / "blocks" / "fll.sp").read_text(),
                               (ROOT / "benches" / "fll" / "trim.sp").read_text())


def test_trim_deck_check_catches_a_changed_block():
    block = (ROOT / "blocks" / "fll.sp").read_text()
    deck = (ROOT / "benches" / "fll" / "trim.sp").read_text()
    with pytest.raises(SimulationError, match="differs"):
        fll_bench.check_servo_deck(block.replace("capref capfb trim0", "capfb capref trim0"), deck)
    with pytest.raises(SimulationError, match="ports"):
        fll_bench.check_servo_deck(block.replace(" strobe trim_en", " trim_en"), deck)
    with pytest.raises(SimulationError):
        fll_bench.check_servo_deck(block, deck.replace("fll_servo", "fll_copy"))


def test_deck_stops_follow_the_decks():
    assert fll_bench.deck_stop("latch") == pytest.approx(12e-9 + 10 * 12e-9)
    assert fll_bench.deck_stop("trim") == pytest.approx(1e-9 + (14 + 8 * 35 + 10) * 4e-9)
    assert fll_bench.deck_stop("search_read", {"integrate": 12, "period": "4.1e-09"}) == pytest.approx(
        1e-9 + (2 + 7 + 12) * 4.1e-9 + 50e-12 + 1e-9)


def test_read_bands_cross_the_middle_band():
    assert fll_bench.read_bands(9) == (9, {"slow": (10, 8), "fast": (8, 10)})
    assert fll_bench.read_bands(15) == (14, {"slow": (15, 13), "fast": (13, 15)})
    assert fll_bench.read_bands(0) == (1, {"slow": (2, 0), "fast": (0, 2)})


@pytest.mark.parametrize("band", [-1, 16])
def test_read_bands_rejects_a_band_outside_the_range(band):
    with pytest.raises(ValueError):
        fll_bench.read_bands(band)


def test_read_period_puts_the_ring_on_its_target():
    assert fll_bench.read_period(4.75e9) == pytest.approx(4e-9)
    assert fll_bench.read_period(5.0e9, ratio=10) == pytest.approx(2e-9)
    assert fll_bench.read_period(4.7e9) == pytest.approx(4043e-12, abs=1e-16)
    for bad in (0.0, -4.75e9, float("nan")):
        with pytest.raises(ValueError):
            fll_bench.read_period(bad)


def test_cycle_signs_known_answer():
    assert fll_bench.cycle_signs([-3e-3, 1e-3, 4e-3]) == "-++"
    assert fll_bench.cycle_signs([2e-3, -1e-3]) == "+-"


@pytest.mark.parametrize("bad", [[], [1e-3, float("nan")]])
def test_cycle_signs_rejects_garbled_outputs(bad):
    with pytest.raises(ValueError):
        fll_bench.cycle_signs(bad)


def test_reads_run_to_32_cycles():
    assert fll_bench.SEARCH_CYCLES == 32
    declared = (ROOT / "benches" / "fll" / "search_read.sp").read_text()
    assert ".param integrate=32" in declared


def test_read_cycles_adds_band_fast_strobe_and_synchroniser():
    assert fll_bench.read_cycles(11) == 21
    assert fll_bench.read_cycles(17) == 27


def test_check_table_wants_the_same_die():
    fll_bench.check_table({"seed": 37, "code": 126}, {"seed": 37, "code": 126}, "tt")
    with pytest.raises(SimulationError, match="make fll-trim"):
        fll_bench.check_table({"seed": 37, "code": 126}, {"seed": 37, "code": 125}, "tt")
    with pytest.raises(SimulationError, match="make fll-trim"):
        fll_bench.check_table({"seed": 37, "code": 126}, {"seed": 11, "code": 126}, "tt")
