import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import vco_bench  # noqa: E402
from spice_run import SimulationError  # noqa: E402

VDD = 0.7


LEVELS = np.array(list(vco_bench.POINTS.values()))


def linear_curves(gains, offsets):
    """Bands that rise linearly with vctrl: f = offset + gain * (v - 0.35), at every tuning point."""
    volts = LEVELS * VDD
    return np.array([[offset + gain * (v - 0.35) for v in volts] for gain, offset in zip(gains, offsets)])


def ladder(first=3.0e9, step=0.1e9, gain=2e9):
    """Sixteen bands, each `step` above the one below at mid-supply."""
    return linear_curves([gain] * 16, [first + k * step for k in range(16)])


def test_bin_choice_takes_the_sequencers_band_and_lock_point():
    found = vco_bench.bin_choice(ladder(), VDD, 19, 3.55e9)
    assert found["band"] == 5
    assert found["vctrl"] == pytest.approx(0.35 + 0.05e9 / 2e9, abs=1e-6)
    assert found["gain"] == pytest.approx(2e9, rel=1e-6)
    assert sorted(found["gains"]) == [5, 6]
    assert found["gains"][6] == pytest.approx([2e9] * 3, rel=1e-6)


def test_bin_choice_keeps_the_searched_band_when_another_is_nearer_mid_supply():
    # band 6 would lock at 0.345 V, nearer mid-supply than band 5 at 0.385 V
    found = vco_bench.bin_choice(ladder(step=0.08e9), VDD, 16, 3.47e9)
    assert found["choice"].search_band == 5
    assert found["band"] == 5
    assert found["vctrl"] == pytest.approx(0.385, abs=1e-6)


def test_bin_choice_moves_up_when_the_lock_lies_above_the_check():
    curves = ladder(step=0.2e9, gain=1e9)
    found = vco_bench.bin_choice(curves, VDD, 16, 3.59e9)
    assert found["choice"].search_band == 2
    assert found["band"] == 3


def test_bin_choice_calibration_error_fails_the_bench():
    with pytest.raises(SimulationError, match="calibration error"):
        vco_bench.bin_choice(ladder(), VDD, 19, 8e9)
    with pytest.raises(SimulationError, match="calibration error"):
        vco_bench.bin_choice(ladder(), VDD, 13, 2e9)


def test_tuning_table_refuses_a_level_it_did_not_run():
    with pytest.raises(SimulationError):
        vco_bench.tuning_table(ladder())(3, 0.45)


def test_gains_at_checks_on_a_parabola():
    volts = np.array(vco_bench.check_levels()) * VDD
    frequencies = 4e9 + 2e9 * (volts - 0.35) + 5e9 * (volts - 0.35) ** 2
    gains = vco_bench.gains_at_checks(frequencies, VDD)
    assert gains == pytest.approx([2e9 + 10e9 * (v - 0.35) for v in volts], rel=1e-6)
    assert gains[0] < gains[1] < gains[2]


@pytest.mark.parametrize("values", [[4.8e9, 4.6e9], [4.6e9, 4.8e9]])
def test_least_takes_the_lowest_in_either_order(values):
    assert vco_bench.least(4.9e9, values) == 4.6e9


@pytest.mark.parametrize("values", [[3.1e9, 3.3e9], [3.3e9, 3.1e9]])
def test_greatest_takes_the_highest_in_either_order(values):
    assert vco_bench.greatest(3.0e9, values) == 3.3e9


def test_least_and_greatest_keep_the_nominal_when_it_is_worst():
    assert vco_bench.least(4.5e9, [4.8e9, 4.9e9]) == 4.5e9
    assert vco_bench.greatest(3.4e9, [3.1e9, 3.2e9]) == 3.4e9


def test_relative_sigma_known_answer():
    assert vco_bench.relative_sigma(100.0, [103.0, 96.0]) == pytest.approx(np.sqrt((0.03 ** 2 + 0.04 ** 2) / 2))


def test_relative_sigma_needs_values_and_a_nominal():
    with pytest.raises(SimulationError):
        vco_bench.relative_sigma(100.0, [])
    with pytest.raises(SimulationError):
        vco_bench.relative_sigma(0.0, [1.0])


def wave(frequency, stop, step=1e-12, drift=0.0):
    time = np.arange(0, stop, step)
    phase = frequency * time * (1 + drift * time / stop)
    return time, 0.35 - 0.3 * np.cos(2 * np.pi * phase)


def write_wave(path, time, values):
    np.savetxt(path, np.column_stack([time, values]))
    return path


def test_ring_edges_of_a_sine_rise_not_fall(tmp_path):
    time, values = wave(5e9, 2e-9)
    rising = vco_bench.ring_edges(write_wave(tmp_path / "up.txt", time, values), 0.35)
    assert len(rising) == 10
    assert rising[0] == pytest.approx(50e-12, abs=0.1e-12)
    assert np.diff(rising) == pytest.approx([200e-12] * 9, abs=0.1e-12)
    falling = vco_bench.ring_edges(write_wave(tmp_path / "down.txt", time, -values), -0.35)
    assert falling[0] == pytest.approx(150e-12, abs=0.1e-12)


def test_steady_frequency_known_answer(tmp_path):
    time, values = wave(4e9, 6e-9)
    edges = vco_bench.ring_edges(write_wave(tmp_path / "ring.txt", time, values), 0.35)
    assert vco_bench.steady_frequency(edges, 1.5e-9) == pytest.approx(4e9, rel=1e-4)


def test_steady_frequency_of_a_stopped_ring_is_none():
    edges = [1.6e-9 + k * 0.25e-9 for k in range(8)] + [1.0e-9]
    assert vco_bench.steady_frequency(edges, 1.5e-9) is None


def test_steady_frequency_of_a_drifting_ring_is_none():
    edges = [1.6e-9 + k * 0.25e-9 * (1 + 0.004 * k) for k in range(9)]
    assert vco_bench.steady_frequency(edges, 1.5e-9) is None


def test_ring_edges_fail_on_a_missing_garbled_or_backward_wave(tmp_path):
    with pytest.raises(SimulationError, match="waveform not read"):
        vco_bench.ring_edges(tmp_path / "absent.txt", 0.35)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.1\n1e-12 not\n")
    with pytest.raises(SimulationError):
        vco_bench.ring_edges(garbled, 0.35)
    short = tmp_path / "short.txt"
    short.write_text("0 0.1\n")
    with pytest.raises(SimulationError):
        vco_bench.ring_edges(short, 0.35)
    backward = write_wave(tmp_path / "backward.txt", [0.0, 2e-12, 1e-12], [0.0, 1.0, 0.0])
    with pytest.raises(SimulationError):
        vco_bench.ring_edges(backward, 0.35)


def divider_figures(periods, clock=1 / 5e9):
    figures = {}
    edge = 10e-9
    for k in range(1, 5):
        figures[f"fb{k}"] = edge
        if k < 4:
            figures[f"clock_start{k}"] = edge + 10e-12
            figures[f"clock_end{k}"] = edge + 10e-12 + 19 * clock
            edge += periods[k - 1] * clock
    return figures


def test_divider_counts_right():
    assert vco_bench.divider_errors(divider_figures([19, 19, 19])) == 0


@pytest.mark.parametrize("periods", [[19, 20, 19], [18, 19, 19], [19, 19, 9.5]])
def test_divider_miscount_found(periods):
    assert vco_bench.divider_errors(divider_figures(periods)) == 1


def test_rounded_stop_matches_the_deck():
    value = 1.5e-9 + 11.5 / 2.3e9
    assert f"{vco_bench.rounded(value):.4g}" == f"{value:.4g}"
    assert vco_bench.rounded(value) == float(f"{value:.4g}")


def test_steady_frequency_takes_nine_edges_after_the_start():
    edges = [0.5e-9] + [1.6e-9 + k * 0.25e-9 for k in range(9)]
    assert vco_bench.steady_frequency(edges, 1.5e-9) == pytest.approx(4e9, rel=1e-9)
    assert vco_bench.steady_frequency(edges[:-1], 1.5e-9) is None


RING_STAGE = (
    ".subckt ring_stage vdd vss vbp vbn vtp vtn inp inn outp outn\n"
    "N1 top vbp vdd vdd pmos_lvt l=40n nfin=112 asej=1e-13\n"
    "N11 top vtp vdd vdd pmos_lvt l=40n nfin=24\n"
    "N3 outn inp top vdd pmos_slvt l=20n nfin=128\n"
    "N2 bottom vbn vss vss nmos_lvt l=40n nfin=96\n"
    "N12 bottom vtn vss vss nmos_lvt l=60n nfin=24\n"
    ".ends\n"
    ".subckt band_dac vdd vss vctrl band0 band1 band2 band3 band_fast vbp vbn vtp vtn\n"
    "N9 fixed vss vdd vdd pmos_lvt l=46n nfin=16\n"
    ".ends\n"
    ".subckt cml2cmos vdd vss inp inn outp outn\n"
    "N1 outp inp vdd vdd pmos_slvt l=20n nfin=8\n"
    ".ends\n")


class FakeCorner:
    def __init__(self, tmp_path, cells=RING_STAGE):
        self.root = Path(__file__).resolve().parents[1]
        self.vdd = 0.7
        self.directory = tmp_path / "run"
        self.header = tmp_path / "header.sp"
        self.header.write_text(".param vdd=0.7\n")
        self.netlist = tmp_path / "cells.sp"
        self.netlist.write_text(cells)
        self.decks = []
        self.answers = []

    def run(self, name, deck, expected=(), *, stops):
        self.decks.append((name, deck, stops))
        answer = self.answers.pop(0) if self.answers else {}
        return answer() if callable(answer) else answer


def test_ring_bias_sizes_come_from_the_cell(tmp_path):
    sizes = vco_bench.ring_bias_devices(FakeCorner(tmp_path))
    assert sizes == {"band_header_length": "40n", "band_header_fins": "112",
                     "tuning_header_length": "40n", "tuning_header_fins": "24",
                     "band_footer_length": "40n", "band_footer_fins": "96",
                     "tuning_footer_length": "60n", "tuning_footer_fins": "24"}
    assert vco_bench.band_sizes(sizes) == {"band_header_length": "40n", "band_header_fins": "112",
                                          "band_footer_length": "40n", "band_footer_fins": "96"}


def test_ring_bias_sizes_refuse_another_flavour_or_a_missing_device(tmp_path):
    with pytest.raises(SimulationError, match="pmos_slvt"):
        vco_bench.ring_bias_devices(FakeCorner(tmp_path, RING_STAGE.replace("vdd pmos_lvt l=40n nfin=24", "vdd pmos_slvt l=40n nfin=24")))
    with pytest.raises(SimulationError, match="more than one device on vbn"):
        vco_bench.ring_bias_devices(FakeCorner(tmp_path, RING_STAGE.replace("N12 bottom vtn", "N12 bottom vbn")))
    without = "".join(line + "\n" for line in RING_STAGE.splitlines() if not line.startswith("N12"))
    with pytest.raises(SimulationError, match="no device on vtn"):
        vco_bench.ring_bias_devices(FakeCorner(tmp_path, without))


def test_band_current_deck_takes_the_cells_sizes_and_drain_levels(tmp_path):
    corner = FakeCorner(tmp_path)
    sizes = vco_bench.ring_bias_devices(corner)
    corner.answers = [{"band_current": 1e-3}] + [{"band_current": 1e-3 * (1 + 0.01 * k)} for k in range(5)]
    corner.answers += [{"band_current": 2e-3}] * 6
    result = vco_bench.band_current_sigma(corner, sizes, "0.55", "0.15", 6)
    assert result[0][2] == pytest.approx(np.sqrt(np.mean([(0.01 * k) ** 2 for k in range(5)])), rel=1e-9)
    assert result[15][2] == 0
    name, deck, stops = corner.decks[0]
    assert name == "current_band0" and stops == []
    assert ".param band=0" in deck and ".param top=0.55" in deck and ".param bottom=0.15" in deck
    assert ".param band_range=6" in deck
    assert ".param band_footer_fins=96" in deck
    seeded = [deck for name, deck, _ in corner.decks if name == "current_band15_seed41"][0]
    assert ".param band=15" in seeded
    assert "NN2_1 N2_1_drain vbn 0 0 nmos_lvt l={band_footer_length} nfin=96 delvtrand=" in seeded


def test_flat_decks_follow_the_vco_block():
    root = Path(__file__).resolve().parents[1]
    vco = (root / "blocks" / "vco.sp").read_text()
    for name in ("sensitivity", "settling"):
        vco_bench.check_flat_vco(vco, (root / "benches" / "vco" / f"{name}.sp").read_text())
    changed, count = re.subn(r"^(xstage3 .*) ring_stage$", r"\1 ring_stage_fast", vco, flags=re.MULTILINE)
    assert count == 1
    with pytest.raises(SimulationError, match="xstage3"):
        vco_bench.check_flat_vco(changed, (root / "benches" / "vco" / "sensitivity.sp").read_text())


def test_sensitivity_known_answer():
    up = {"frequency": 4.8e9, "ring_current": -1.02e-3, "top": 0.54, "bottom": 0.14}
    down = {"frequency": 4.7e9, "ring_current": -0.98e-3, "top": 0.52, "bottom": 0.16}
    figures = vco_bench.sensitivity_figures(up, down)
    assert figures["ratio"] == pytest.approx((0.1 / 4.75) / (0.04 / 1.0), rel=1e-9)
    assert figures["frequency"] == pytest.approx(4.75e9)
    assert figures["current"] == pytest.approx(1e-3)
    assert figures["top"] == pytest.approx(0.53) and figures["bottom"] == pytest.approx(0.15)
    # a frequency that falls as the current rises gives a negative ratio, which must fail
    with pytest.raises(SimulationError, match="not believable"):
        vco_bench.sensitivity_figures({**up, "frequency": 4.7e9}, {**down, "frequency": 4.8e9})


@pytest.mark.parametrize("values", [{0: 0.7e-12, 3: 0.9e-12, 6: 0.8e-12}, {0: 0.9e-12, 3: 0.7e-12, 6: 0.8e-12}])
def test_worst_bin_takes_the_largest_in_either_order(values):
    expected = max(values, key=values.get)
    assert vco_bench.worst_bin(values) == (expected, 0.9e-12)
    reversed_values = dict(reversed(list(values.items())))
    assert vco_bench.worst_bin(reversed_values) == (expected, 0.9e-12)


def test_worst_bin_needs_bins():
    with pytest.raises(SimulationError):
        vco_bench.worst_bin({})


def test_seed_run_without_a_wave_file_fails(tmp_path):
    corner = FakeCorner(tmp_path)
    with pytest.raises(SimulationError, match="waveform not read"):
        vco_bench.seed_frequency(corner, 11, 0, 0.4, 2.3e9, 5)
    name, deck, stops = corner.decks[0]
    assert name == "seed11_range5_band0_40" and ".param wave=1" in deck and "delvtrand=" in deck
    assert ".param band_range=5" in deck


def test_seed_run_reads_the_wave_it_asked_for(tmp_path):
    corner = FakeCorner(tmp_path)
    corner.directory.mkdir()

    def ring():
        time, values = wave(2.5e9, 9e-9)
        np.savetxt(corner.directory / "ring_wave.txt", np.column_stack([time, values]))
        return {}

    corner.answers = [ring]
    assert vco_bench.seed_frequency(corner, 11, 0, 0.4, 2.3e9, 3) == pytest.approx(2.5e9, rel=1e-4)
    # an old file must not stand in for the next run's missing one
    with pytest.raises(SimulationError):
        vco_bench.seed_frequency(corner, 11, 15, 0.6, 6e9, 3)


def test_bias_jitter_without_noise_files_fails(tmp_path, monkeypatch):
    corner = FakeCorner(tmp_path)
    monkeypatch.setattr(vco_bench.decks, "quiet_models", lambda header: "")
    corner.answers = [{"sense_current": 1e-3, "filter_offset_n_mv": 0.1, "filter_offset_p_mv": 0.2}]
    ring = {"ratio": 0.8, "current": 1e-3, "top": 0.53, "bottom": 0.14}
    sizes = vco_bench.ring_bias_devices(corner)
    with pytest.raises(SimulationError, match="band path"):
        vco_bench.bias_jitter(corner, 10, 0.39, ring, sizes, 4.75e9, 4)
    deck = corner.decks[0][1]
    assert ".param quiet=1" in deck and ".param control=0.39" in deck and ".param band_range=4" in deck


def tuning_answer(period, start=1.1e-9):
    return {"first": start, "sixth": start + 5 * period, "ninth": start + 8 * period,
            "duty_pct": 50.0, "ring_current": -1e-3, "buffer_current": -5e-5}


def test_tuning_point_takes_the_step_from_the_guess(tmp_path):
    corner = FakeCorner(tmp_path)
    corner.answers = [tuning_answer(1 / 4.6e9)]
    frequency, _ = vco_bench.tuning_point(corner, 10, "mid", 0.9 * 4.5e9, 1.1 * 4.5e9, setting=2)
    assert frequency == pytest.approx(4.6e9)
    deck, stops = corner.decks[0][1], corner.decks[0][2]
    assert len(corner.decks) == 1
    assert ".param fraction=0.5" in deck and ".param band=10" in deck and ".param band_range=2" in deck
    assert f".param tstep={vco_bench.rounded(1 / (50 * 1.1 * 4.5e9)):.10g}" in deck
    assert stops == [vco_bench.rounded(1e-9 + 9.5 / (0.9 * 4.5e9))]


def test_tuning_point_runs_again_when_the_step_was_too_long(tmp_path):
    corner = FakeCorner(tmp_path)
    corner.answers = [tuning_answer(1 / 6e9), tuning_answer(1 / 6e9)]
    frequency, _ = vco_bench.tuning_point(corner, 10, "hi", 0.9 * 4.5e9, 1.1 * 4.5e9, setting=4)
    assert frequency == pytest.approx(6e9)
    assert len(corner.decks) == 2
    assert f".param tstep={vco_bench.rounded(1 / (50 * 1.1 * 6e9)):.10g}" in corner.decks[1][1]


def test_tuning_point_that_drifts_fails(tmp_path):
    corner = FakeCorner(tmp_path)
    answer = tuning_answer(200e-12)
    answer["ninth"] += 10e-12
    corner.answers = [answer, answer]
    with pytest.raises(SimulationError, match="not settled"):
        vco_bench.tuning_point(corner, 3, "lo", 4e9, 5.5e9, setting=4)
    assert ".param settle=4e-09" in corner.decks[1][1]


def test_tuning_point_that_drifts_once_waits_longer(tmp_path):
    corner = FakeCorner(tmp_path)
    answer = tuning_answer(200e-12)
    answer["ninth"] += 10e-12
    corner.answers = [answer, tuning_answer(201e-12, start=4.1e-9)]
    frequency, _ = vco_bench.tuning_point(corner, 3, "lo", 4.5e9, 5.5e9, setting=4)
    assert frequency == pytest.approx(1 / 201e-12)
    assert ".param settle=1e-09" in corner.decks[0][1] and ".param settle=4e-09" in corner.decks[1][1]
    assert corner.decks[1][2] == [vco_bench.rounded(4e-9 + 9.5 / 4.5e9)]


def test_sensitivity_runs_the_injection_both_ways(tmp_path):
    corner = FakeCorner(tmp_path)
    corner.answers = [{"frequency": 4.8e9, "ring_current": -1.02e-3, "top": 0.54, "bottom": 0.14},
                      {"frequency": 4.7e9, "ring_current": -0.98e-3, "top": 0.52, "bottom": 0.16}]
    figures = vco_bench.sensitivity(corner, 10, 0.3902, 4.75e9, 4)
    assert figures["ratio"] == pytest.approx((0.1 / 4.75) / 0.04, rel=1e-9)
    (up, up_deck, up_stops), (down, down_deck, _) = corner.decks
    assert (up, down) == ("sensitivity_up", "sensitivity_down")
    assert ".param injected=4e-06" in up_deck and ".param injected=-4e-06" in down_deck
    assert ".param control=0.3902" in up_deck and ".param band=10" in up_deck
    assert up_stops == [vco_bench.rounded(1.5e-9 + 12 / (0.9 * 4.75e9))]


def test_settling_takes_the_later_node(tmp_path):
    corner = FakeCorner(tmp_path)
    corner.answers = [{"vbn_before": 0.32, "vbn_final": 0.33, "vbn_end": 0.33, "vbn_last_outside": 9e-9,
                       "vbp_before": 0.35, "vbp_final": 0.34, "vbp_end": 0.34, "vbp_last_outside": 12e-9}]
    assert vco_bench.settling_run(corner, "up", 9, 11, 0.39, 4) == pytest.approx(10e-9)
    deck = corner.decks[0][1]
    assert ".param start=9" in deck and ".param finish=11" in deck and ".param tstop=4.4e-08" in deck


def test_settling_fails_when_the_bias_does_not_move(tmp_path):
    corner = FakeCorner(tmp_path)
    corner.answers = [{"vbn_before": 0.33, "vbn_final": 0.33, "vbn_end": 0.33, "vbn_last_outside": 0.0,
                       "vbp_before": 0.35, "vbp_final": 0.34, "vbp_end": 0.34, "vbp_last_outside": 12e-9}]
    with pytest.raises(SimulationError, match="vbn did not move"):
        vco_bench.settling_run(corner, "up", 9, 11, 0.39, 4)


def test_divider_runs_the_ring_then_the_driven_buffer(tmp_path):
    corner = FakeCorner(tmp_path)
    ring = {**divider_figures([19, 19, 19]), "ring_first": 1e-9, "ring_sixth": 1e-9 + 5 / 6.9e9,
            "ring_low": 0.0, "ring_high": 0.7}
    driven = {**divider_figures([19, 20, 19]), "ring_first": 1e-9, "ring_sixth": 1e-9 + 5 / (1.1 * 6.9e9),
              "ring_low": 0.01, "ring_high": 0.69}
    corner.answers = [ring, driven]
    f_max, margin, errors, swing = vco_bench.divider_at_maximum(corner, 6.48e9)
    assert f_max == pytest.approx(6.9e9) and margin == pytest.approx(7.59e9)
    assert errors == 1
    assert swing == pytest.approx(100 * 0.68 / 0.7)
    assert ".param driven=0" in corner.decks[0][1] and ".param driven=1" in corner.decks[1][1]
    assert all(f".param band_range={vco_bench.HIGHEST}" in deck for _, deck, _ in corner.decks)
    assert f".param period={vco_bench.rounded(1 / 7.59e9):.10g}" in corner.decks[1][1]


def window_curves(lows, highs):
    curves = np.full((vco_bench.BANDS, len(vco_bench.POINTS)), np.nan)
    curves[:, vco_bench.column("lo")] = lows
    curves[:, vco_bench.column("hi")] = highs
    return curves


def test_window_overlap_known_answer():
    lows = 3.0e9 + 0.1e9 * np.arange(vco_bench.BANDS)
    highs = lows + 0.4e9
    # band 7's span ends 0.1 GHz into band 8, a quarter of its span, and band 8 starts 0.2 of a span up
    lows[8] += 0.2e9
    highs[8] += 0.2e9
    overlap, step = vco_bench.window_overlap(window_curves(lows, highs))
    assert overlap == pytest.approx(0.25)
    assert step == pytest.approx(0.75)


def test_window_overlap_needs_every_span():
    lows = 3.0e9 + 0.1e9 * np.arange(vco_bench.BANDS)
    highs = lows + 0.4e9
    highs[4] = np.nan
    with pytest.raises(SimulationError, match="span"):
        vco_bench.window_overlap(window_curves(lows, highs))
    highs = lows.copy()
    with pytest.raises(SimulationError, match="span"):
        vco_bench.window_overlap(window_curves(lows, highs))


def test_ring_runs_each_point_once(tmp_path):
    corner = FakeCorner(tmp_path)
    corner.answers = [tuning_answer(1 / 5.2e9)]
    ring = vco_bench.Ring()
    first = ring.point(corner, 3, 15, "mid", 4e9, 6e9)
    again = ring.point(corner, 3, 15, "mid", 4e9, 6e9)
    assert first[0] == again[0] == pytest.approx(5.2e9)
    assert len(corner.decks) == 1
    assert ring.band15_reads() == {3: pytest.approx(5.2e9)}


def test_pick_guess_scales_from_the_nearest_read():
    ring = vco_bench.Ring()
    assert vco_bench.pick_guess(ring, 3, 15) == vco_bench.PICK_GUESS
    ring.points[(3, 15, "mid")] = (6.0e9, {})
    low, high = vco_bench.pick_guess(ring, 1, 15)
    centre = 6.0e9 / vco_bench.SETTING_STEP ** 2
    assert (low, high) == (pytest.approx(0.75 * centre), pytest.approx(1.35 * centre))
    low, high = vco_bench.pick_guess(ring, 3, 0)
    assert low < 6.0e9 / 2.5 < high
    with pytest.raises(SimulationError, match="band 0 read before"):
        vco_bench.pick_guess(ring, 2, 0)


def test_nominal_guess_falls_back_to_the_window_ends():
    ring = vco_bench.Ring()
    ring.points[(2, 0, "lo")] = (2.0e9, {})
    ring.points[(2, 0, "hi")] = (2.4e9, {})
    ring.points[(2, 0, "check_lo")] = (2.1e9, {})
    guess = vco_bench.nominal_guesses(ring)
    assert guess(2, 0, "check_lo") == 2.1e9
    assert guess(2, 0, "mid") == pytest.approx(2.2e9)
    with pytest.raises(SimulationError, match="no nominal run"):
        guess(3, 0, "mid")
