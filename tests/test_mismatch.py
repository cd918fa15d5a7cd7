import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import mismatch  # noqa: E402

CELLS = """.subckt pair vdd vss a b
N1 a a vss vss nmos_lvt l=20n nfin=4
N2 b a vss vss nmos_lvt l=20n nfin=16
C1 a 0 1f
.ends
.subckt twice vdd vss a b c d
x1 vdd vss a b pair
x2 vdd vss c d pair
.ends
.subckt passive a b
R1 a b 1k
.ends
"""
TOP = "xdut vdd 0 a b c d twice\nxr a b passive\nN9 a a 0 0 nmos_lvt l=20n nfin=1\n"


def offsets(text):
    return [float(v) for v in re.findall(r"delvtrand=(\S+)", text)]


def test_every_device_gets_one_offset():
    definitions, top = mismatch.apply(CELLS, TOP, 11)
    assert len(offsets(definitions)) == 4
    assert len(offsets(top)) == 1
    assert "passive" in top and "__mm" not in top.split("\n")[1]


def test_instances_of_one_cell_differ():
    definitions, _ = mismatch.apply(CELLS, TOP, 11)
    first, second = offsets(definitions)[0:2], offsets(definitions)[2:4]
    assert first != second


def test_same_seed_repeats_and_seeds_differ():
    assert mismatch.apply(CELLS, TOP, 11) == mismatch.apply(CELLS, TOP, 11)
    assert offsets(mismatch.apply(CELLS, TOP, 11)[0]) != offsets(mismatch.apply(CELLS, TOP, 23)[0])


def test_sigma_falls_with_the_root_of_the_fins():
    four = [mismatch.device_offset(seed, "x.n1", 4) for seed in range(4000)]
    sixteen = [mismatch.device_offset(seed, "x.n1", 16) for seed in range(4000)]
    assert np.std(four) == pytest.approx(0.010, rel=0.05)
    assert np.std(sixteen) == pytest.approx(0.005, rel=0.05)
    assert abs(np.mean(four)) < 0.001


def test_device_without_fins_fails():
    with pytest.raises(mismatch.MismatchError, match="fin count"):
        mismatch.apply(".subckt a x\nN1 x x 0 0 nmos_lvt l=20n\n.ends\n", "x1 n a\n", 11)


def test_unknown_subcircuit_fails():
    with pytest.raises(mismatch.MismatchError, match="unknown"):
        mismatch.apply(CELLS, "x1 a b c d e f missing\nx2 vdd 0 a b c d twice\n", 11)


def test_unclosed_subcircuit_fails():
    with pytest.raises(mismatch.MismatchError):
        mismatch.apply(".subckt a x\nN1 x x 0 0 nmos_lvt l=20n nfin=1\n", "x1 n a\n", 11)


def test_subcircuit_in_the_top_fails():
    with pytest.raises(mismatch.MismatchError, match="definitions"):
        mismatch.apply(CELLS, ".subckt d a\n.ends\n" + TOP, 11)
