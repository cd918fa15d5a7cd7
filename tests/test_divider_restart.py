import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from divider_restart import RestartError, figures, report, samples  # noqa: E402

PERIODS = {13: 1 / 3.25e9, 19: 1 / 4.75e9}
COST = "bsimcmg_va: 100\nTransient timepoints = 2000\n"


def restart(ratio, after, aperture, early_sum):
    """A restart whose offset falls one for one with u, a ring period later past the aperture."""
    period = PERIODS[ratio]
    offset = early_sum[ratio] - after + (period if after >= aperture else 0)
    return f"restart_sample {ratio} {period:.6e} {after:.6e} {offset:.6e}"


def log(lines, failures=0):
    return "\n".join(lines + [f"restart_failures = {failures}", COST, COST])


def bracketed(aperture=60e-12, early_sum=None, spacing=3e-12):
    early_sum = early_sum or {13: 220e-12, 19: 170e-12}
    places = [(13, 40e-12), (13, 120e-12), (19, aperture - spacing), (19, aperture + spacing)]
    return log([restart(ratio, after, aperture, early_sum) for ratio, after in places])


def test_known_offsets_are_bounded_by_the_bracket():
    found = figures(samples(bracketed()))
    # bin 6: 170 ps less the bracket's top; bin 0: a period later, less its bottom
    assert found[19][0] == pytest.approx(170e-12 - 63e-12, abs=1e-15)
    assert found[13][1] == pytest.approx(220e-12 + PERIODS[13] - 57e-12, abs=1e-15)
    assert found["min"] == pytest.approx(107e-12, abs=1e-15)
    assert found["max"] == pytest.approx(220e-12 + PERIODS[13] - 57e-12, abs=1e-15)
    assert found["bracket"] == pytest.approx(6e-12, abs=1e-15)


def test_each_extreme_comes_from_the_bin_that_holds_it_in_either_order():
    low_in_bin0 = figures(samples(bracketed(early_sum={13: 170e-12, 19: 200e-12})))
    low_in_bin6 = figures(samples(bracketed(early_sum={13: 300e-12, 19: 130e-12})))
    assert low_in_bin0["min"] == pytest.approx(170e-12 - 63e-12, abs=1e-15)
    assert low_in_bin6["min"] == pytest.approx(130e-12 - 63e-12, abs=1e-15)
    high_in_bin0 = figures(samples(bracketed(early_sum={13: 300e-12, 19: 130e-12})))
    high_in_bin6 = figures(samples(bracketed(early_sum={13: 160e-12, 19: 300e-12})))
    assert high_in_bin0["max"] == pytest.approx(300e-12 + PERIODS[13] - 57e-12, abs=1e-15)
    assert high_in_bin6["max"] == pytest.approx(300e-12 + PERIODS[19] - 57e-12, abs=1e-15)


def test_report_prints_the_rows_in_nanoseconds():
    text = report(bracketed())
    assert "restart_phase_min_ns = 0.1070" in text
    assert "restart_phase_max_bin0_ns = " in text
    assert "device_points = 4.0000e+05" in text


@pytest.mark.parametrize("text, message", [
    (log([]), "no restart at ratio"),
    (bracketed().replace("restart_failures = 0", "restart_failures = 2"), "gave no reference"),
    (bracketed().replace("restart_failures = 0", ""), "no single restart_failures"),
    (bracketed().replace("restart_failures = 0", "restart_failures = nan_"), "not a number"),
    (bracketed().replace("restart_sample 13", "restart_sample 13 x", 1), "not understood"),
    (bracketed().replace("restart_sample 13", "restart_sample 17", 1), "out of range"),
])
def test_missing_or_garbled_logs_fail(text, message):
    with pytest.raises(RestartError, match=message):
        figures(samples(text))


def test_restarts_all_on_one_side_fail():
    early_sum = {13: 220e-12, 19: 170e-12}
    text = log([restart(13, 20e-12, 100e-12, early_sum), restart(19, 30e-12, 100e-12, early_sum)])
    with pytest.raises(RestartError, match="both sides"):
        figures(samples(text))


def test_restarts_that_disagree_on_the_aperture_fail():
    early_sum = {13: 220e-12, 19: 170e-12}
    lines = [restart(13, 80e-12, 100e-12, early_sum), restart(19, 50e-12, 40e-12, early_sum)]
    with pytest.raises(RestartError, match="overlap"):
        figures(samples(log(lines)))


def test_a_restart_off_its_line_fails():
    early_sum = {13: 220e-12, 19: 170e-12}
    extra = restart(19, 45e-12, 60e-12, early_sum).split()
    extra[4] = f"{float(extra[4]) + 10e-12:.6e}"
    with pytest.raises(RestartError, match="spreads"):
        figures(samples(bracketed() + "\n" + " ".join(extra)))


def test_sides_not_one_period_apart_fail():
    lines = bracketed().splitlines()
    words = lines[3].split()
    words[4] = f"{float(words[4]) + 20e-12:.6e}"
    lines[3] = " ".join(words)
    with pytest.raises(RestartError, match="period apart"):
        figures(samples("\n".join(lines)))
