import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import crossings  # noqa: E402

PRINTED = """trim_bank ss temp=125.0: carry_step_min=0.98, carry_step_max=1
row fll_trim_carry_min, met on the schematic: 0.98 LSB (at least 0.5) at ss temp=125.0
row fll_trim_carry_max, missed on the schematic: 1.6 LSB (at most 1.5) at ss temp=125.0
Not a sign-off."""


def test_rows_are_read_with_their_status():
    assert crossings.rows(PRINTED) == [
        ("fll_trim_carry_min", "met on the schematic", "0.98 LSB (at least 0.5) at ss temp=125.0"),
        ("fll_trim_carry_max", "missed on the schematic", "1.6 LSB (at most 1.5) at ss temp=125.0"),
    ]
    assert crossings.rows("trim_bank ss: no rows here\nrow without a comma") == []


def test_command_moves_the_corner_by_each_setting(tmp_path):
    words = crossings.command("signoff/pll.toml", "vco", "ff", ("vdd=0.665", "temp=125"), tmp_path)
    assert words[:5] == ["signoff", "sim", "signoff/pll.toml", "vco", "--corner"]
    assert words[5] == "ff"
    assert words[words.index("--out") + 1] == str(tmp_path)
    assert [words[k + 1] for k, word in enumerate(words) if word == "--at"] == ["vdd=0.665", "temp=125"]


def test_a_deck_without_passives_takes_no_passive_setting(tmp_path):
    settings = ("vdd=0.7", "temp=25", "res_scale=0.8", "cap_scale=0.9")
    words = crossings.command("signoff/pll.toml", "divider", "ss", settings, tmp_path, passives=False)
    assert [words[k + 1] for k, word in enumerate(words) if word == "--at"] == ["vdd=0.7", "temp=25"]
    words = crossings.command("signoff/pll.toml", "pump", "ss", settings, tmp_path)
    assert [words[k + 1] for k, word in enumerate(words) if word == "--at"] == list(settings)


def test_every_crossing_leaves_its_corner():
    names = [name for name, _, _ in crossings.CROSSINGS]
    assert len(set(names)) == len(names) == 5
    assert all(settings for _, _, settings in crossings.CROSSINGS)


def test_a_bench_that_prints_no_row_is_a_failure(tmp_path, monkeypatch):
    class Result:
        returncode = 0
        stdout = "vco ss: no figures\n"
        stderr = ""
    monkeypatch.setattr(crossings.subprocess, "run", lambda *args, **kwargs: Result())
    _, _, _, found = crossings.run("ss_hot", "ss", ("temp=125",), "ring", "signoff/pll.toml", "vco", True, tmp_path)
    assert found[0][:2] == ("(bench)", "failed")
    text = crossings.table([("ss_hot", "ring", "vco", found)])
    assert "| ss_hot | ring | `vco` | (bench) | failed |" in text
    # signoff sim exits 1 where a row is missed, and its rows say so
    Result.stdout = PRINTED
    Result.returncode = 1
    _, _, _, found = crossings.run("ss_hot", "ss", ("temp=125",), "ring", "signoff/pll.toml", "vco", True, tmp_path)
    assert [status for _, status, _ in found] == ["met on the schematic", "missed on the schematic"]
    Result.stdout = "fll_lock ss temp=125.0: mean_error_fitted_below_pct=-0.47, settle_ns=238.6, handover_error_fitted_below_pct=0.52\n"
    Result.returncode = 0
    _, _, _, found = crossings.run("ss_hot", "ss", ("temp=125",), "fll", "benches/design.toml", "fll_lock", True, tmp_path)
    assert found == [("(figures)", "ran, no row in its configuration",
                      "mean_error_fitted_below_pct=-0.47, handover_error_fitted_below_pct=0.52")]
    Result.returncode = 1
    _, _, _, found = crossings.run("ss_hot", "ss", ("temp=125",), "fll", "benches/design.toml", "fll_lock", True, tmp_path)
    assert found[0][:2] == ("(bench)", "failed")


def test_the_table_keeps_the_last_log_of_each_bench(tmp_path):
    (tmp_path / "ss_hot").mkdir()
    (tmp_path / "ss_hot" / "trim_bank.log").write_text(PRINTED)
    (tmp_path / "ff_cold").mkdir()
    (tmp_path / "ff_cold" / "trim_bank.log").write_text("trim_bank ff: crashed\nexit status 1\n")
    results = {(crossing, bench): found for crossing, _, bench, found in crossings.recorded(tmp_path)}
    assert results[("ss_hot", "trim_bank")][0][0] == "fll_trim_carry_min"
    assert results[("ff_cold", "trim_bank")][0][:2] == ("(bench)", "failed")
    assert results[("ss_hot", "vco")][0][:2] == ("(bench)", "not run")
    assert len(results) == len(crossings.CROSSINGS) * len(crossings.BENCHES)


def test_an_unknown_bench_is_refused(tmp_path):
    assert crossings.main(["--bench", "nothing", "--out", str(tmp_path), "--table", str(tmp_path / "t.md")]) == 2
