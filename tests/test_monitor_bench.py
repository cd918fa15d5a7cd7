import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import monitor_bench  # noqa: E402
from monitor_bench import MonitorError  # noqa: E402

VDD = 0.7
SPAN = monitor_bench.SPAN
READS = monitor_bench.READS


def bits_for(trip, centre, high_below, span=SPAN, reads=READS):
    """The bits that a comparator tripping at `trip` gives the search."""
    low, high = centre - span, centre + span
    bits = []
    for _ in range(reads):
        middle = (low + high) / 2
        above = middle > trip
        bits.append(int(not above) if high_below else int(above))
        if above:
            high = middle
        else:
            low = middle
    return bits


def figures_for(trips, levels):
    figures = {}
    for index, ((name, share, level), high_below) in enumerate(zip(monitor_bench.COMPARATORS,
                                                                    monitor_bench.HIGH_BELOW)):
        bits = bits_for(trips[index], share * VDD, high_below)
        for k, bit in enumerate(bits):
            figures[f"read{index * READS + k}"] = bit
        figures[f"trip{index}"] = monitor_bench.search_trip(bits, share * VDD, SPAN, high_below)
        figures[f"{level}{index}"] = levels[index]
    return figures


def test_search_finds_a_known_trip_point_within_its_resolution():
    for high_below in (False, True):
        trip = 0.35 - 0.0103
        bits = bits_for(trip, 0.35, high_below)
        found = monitor_bench.search_trip(bits, 0.35, SPAN, high_below)
        assert found == pytest.approx(trip, abs=SPAN / 2 ** READS)


def test_inverted_output_reads_the_other_side():
    bits = bits_for(0.28 + 0.006, 0.28, False)
    right = monitor_bench.search_trip(bits, 0.28, SPAN, False)
    wrong = monitor_bench.search_trip(bits, 0.28, SPAN, True)
    assert right == pytest.approx(0.286, abs=0.001)
    assert wrong == pytest.approx(0.274, abs=0.001)


def test_garbled_read_fails():
    with pytest.raises(MonitorError):
        monitor_bench.search_trip([1, 0, 2], 0.35, SPAN, False)
    with pytest.raises(MonitorError):
        monitor_bench.search_trip([], 0.35, SPAN, False)


def test_trip_points_and_their_levels():
    trips = (0.2765, 0.3505 - 0.004, 0.4145)
    levels = (0.27654, 0.35102, 0.41482)
    found = monitor_bench.trip_points(figures_for(trips, levels), VDD)
    assert found["low"]["share"] == pytest.approx(0.28)
    assert found["mid"]["trip"] == pytest.approx(0.3465, abs=0.0005)
    assert found["high"]["level"] == 0.41482


def test_deck_trip_that_disagrees_with_its_reads_fails():
    figures = figures_for((0.28, 0.35, 0.42), (0.28, 0.35, 0.42))
    figures["trip1"] += 0.002
    with pytest.raises(MonitorError):
        monitor_bench.trip_points(figures, VDD)


def test_missing_read_or_level_fails():
    figures = figures_for((0.28, 0.35, 0.42), (0.28, 0.35, 0.42))
    del figures["read7"]
    with pytest.raises(MonitorError):
        monitor_bench.trip_points(figures, VDD)
    figures = figures_for((0.28, 0.35, 0.42), (0.28, 0.35, 0.42))
    del figures["vhi2"]
    with pytest.raises(MonitorError):
        monitor_bench.trip_points(figures, VDD)


def test_trip_beyond_the_span_fails():
    figures = figures_for((0.28, 0.35 + 0.05, 0.42), (0.28, 0.35, 0.42))
    with pytest.raises(MonitorError):
        monitor_bench.trip_points(figures, VDD)


def test_worst_is_the_largest_magnitude_in_either_order():
    assert monitor_bench.worst({"low": -3.5, "mid": 10.5, "high": -6.5}) == ("mid", 10.5)
    assert monitor_bench.worst({"low": -10.5, "mid": 3.5}) == ("low", -10.5)
    assert monitor_bench.worst({"mid": 3.5, "low": -10.5}) == ("low", -10.5)
    with pytest.raises(MonitorError):
        monitor_bench.worst({"low": float("nan")})


def test_decision_charge_of_a_known_pulse():
    period = 4e-9
    time = np.linspace(0, 12e-9, 12001)
    rises = np.array([2e-9, 6e-9])

    # 2 uA for 0.1 ns after each edge, and back out after the falling edge: 0.2 fC peak, none net
    current = np.zeros_like(time)
    for rise in rises:
        current[(time >= rise) & (time < rise + 0.1e-9)] = 2e-6
        current[(time >= rise + 2e-9) & (time < rise + 2.1e-9)] = -2e-6
    peaks, nets = monitor_bench.decision_charges(time, current, rises, period)
    assert peaks == pytest.approx([0.2e-15, 0.2e-15], rel=0.02)
    assert nets == pytest.approx([0.0, 0.0], abs=0.01e-15)

    # a charge that stays on the node is net charge, with its sign
    held = np.where(current > 0, current, 0.0)
    peaks, nets = monitor_bench.decision_charges(time, -held, rises, period)
    assert peaks == pytest.approx([0.2e-15, 0.2e-15], rel=0.02)
    assert nets == pytest.approx([-0.2e-15, -0.2e-15], rel=0.02)


def test_decision_outside_the_run_fails():
    time = np.linspace(0, 4e-9, 101)
    with pytest.raises(MonitorError):
        monitor_bench.decision_charges(time, np.zeros_like(time), [3.5e-9], 4e-9)
    with pytest.raises(MonitorError):
        monitor_bench.decision_charges(time, np.full_like(time, np.nan), [1e-9], 4e-9)
