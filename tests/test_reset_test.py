import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import reset_test  # noqa: E402
from reset_test import ResetLogError, parse  # noqa: E402

CLEAN = """checks = 3005
lock_seen = 1
unknown_outputs = 0
reset_tb.sv:172: $finish called at 12040000 (1ps)
"""

TWO_UNKNOWN = """unknown output: icp
unknown output: trim
checks = 3005
lock_seen = 1
unknown_outputs = 2
"""


def test_clean_log_counts_none():
    found = parse(CLEAN)
    assert found["unknown_outputs"] == 0
    assert found["ports"] == []
    assert found["checks"] == 3005
    assert found["lock_seen"] == 1


def test_unknown_ports_are_counted_and_named():
    found = parse(TWO_UNKNOWN)
    assert found["unknown_outputs"] == 2
    assert found["ports"] == ["icp", "trim"]


@pytest.mark.parametrize("text, message", [
    ("", "printed nothing"),
    ("checks = 3005\nlock_seen = 1\n", "0 unknown_outputs lines"),
    (CLEAN + "unknown_outputs = 0\n", "2 unknown_outputs lines"),
    (CLEAN.replace("unknown_outputs = 0", "unknown_outputs = x"), "not an integer"),
    (CLEAN.replace("unknown_outputs = 0", "unknown_outputs = -1"), "negative"),
    (CLEAN.replace("checks = 3005", "checks = 40"), "only 40 checks"),
    (CLEAN.replace("checks = 3005\n", ""), "0 checks lines"),
    (CLEAN.replace("lock_seen = 1", "lock_seen = 2"), "not 0 or 1"),
    (TWO_UNKNOWN.replace("unknown_outputs = 2", "unknown_outputs = 1"), "2 ports are named"),
    (TWO_UNKNOWN.replace("output: trim", "output: clk_out"), "not an output"),
    (TWO_UNKNOWN.replace("output: trim", "output: icp"), "named twice"),
    ("I give up.\n", "0 unknown_outputs lines"),
])
def test_missing_or_garbled_logs_fail(text, message):
    with pytest.raises(ResetLogError, match=message):
        parse(text)


def test_missing_simulator_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(reset_test.shutil, "which", lambda name: None)
    with pytest.raises(RuntimeError, match="iverilog is not installed"):
        reset_test.simulate(tmp_path)
