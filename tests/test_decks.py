import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import decks  # noqa: E402

DECK = """noise bench of one inverter
.include $ROOT/cells/inverter.sp
.param fins=4 length=20n
.param level={0.5*vdd} run_time=2n
vsupply vdd 0 {vdd}
vin in 0 dc {level} ac 1
xinv vdd 0 in out inverter
Nload out in 0 0 nmos_lvt l={length} nfin={fins}
.control
noise v(out) vin dec 10 1k 1g
nsave = 1
.endc
.end
"""

INVERTER = """.subckt inverter vdd vss in out
N1 out in vdd vdd pmos_lvt l=20n nfin=2
N2 out in vss vss nmos_lvt l=20n nfin=2
.ends
"""


class Corner:
    def __init__(self, tmp_path):
        self.root = tmp_path / "project"
        (self.root / "cells").mkdir(parents=True)
        (self.root / "cells" / "inverter.sp").write_text(INVERTER)
        self.header = tmp_path / "header.spice"
        self.header.write_text(f".include {tmp_path / 'models.pm'}\n.param vdd=0.7\n")
        self.netlist = tmp_path / "cells.spice"
        self.netlist.write_text("* no cells\n")


@pytest.fixture
def setup(tmp_path):
    path = tmp_path / "bench.sp"
    path.write_text(DECK)
    return path, Corner(tmp_path)


def test_declared_reads_every_default_with_braces():
    assert decks.declared(DECK) == {"fins": "4", "length": "20n", "level": "{0.5*vdd}", "run_time": "2n"}


def test_parameters_set_in_place(setup):
    path, corner = setup
    text = decks.render(path, corner, {"fins": 8, "level": 0.25, "run_time": "3n"})
    assert ".param fins=8 length=20n" in text
    assert ".param level=0.25 run_time=3n" in text


def test_render_puts_header_and_cells_first_and_keeps_the_control_section(setup):
    path, corner = setup
    lines = decks.render(path, corner).splitlines()
    assert lines[0] == "noise bench of one inverter"
    assert lines[1] == f".include {corner.header}"
    assert lines[2] == f".include {corner.netlist}"
    assert f".include {corner.root / 'cells' / 'inverter.sp'}" in lines
    assert lines[-1] == ".end"
    assert lines.count(".end") == 1
    assert lines.index(".control") < lines.index("noise v(out) vin dec 10 1k 1g") < lines.index(".endc")


def test_an_undeclared_parameter_fails(setup):
    path, corner = setup
    with pytest.raises(decks.DeckError, match="no parameter width"):
        decks.render(path, corner, {"fins": 8, "width": 1})
    with pytest.raises(decks.DeckError, match="no parameter vdd"):
        decks.render(path, corner, {"vdd": 0.8})


def test_a_missing_include_fails(setup):
    path, corner = setup
    (corner.root / "cells" / "inverter.sp").unlink()
    with pytest.raises(decks.DeckError, match="included file missing"):
        decks.render(path, corner)
    with pytest.raises(decks.DeckError, match="included file missing"):
        decks.render(path, corner, seed=11)


def test_seeded_deck_offsets_devices_but_not_control_lines(setup):
    path, corner = setup
    text = decks.render(path, corner, {"fins": 16}, seed=11)
    lines = text.splitlines()
    load = [line for line in lines if line.startswith("Nload")]
    assert len(load) == 1 and "nfin=16" in load[0] and "delvtrand=" in load[0]
    assert "noise v(out) vin dec 10 1k 1g" in lines
    assert "nsave = 1" in lines
    assert ".include" not in "\n".join(lines[2:])
    # the included subcircuit is copied for its instance, with each device offset
    copies = [line for line in lines if line.startswith(".subckt inverter__mm")]
    assert len(copies) == 1
    assert sum("delvtrand=" in line for line in lines) == 3
    assert lines[0] == "noise bench of one inverter"


def test_seeded_offsets_follow_the_seed(setup):
    path, corner = setup
    first = decks.render(path, corner, seed=11)
    again = decks.render(path, corner, seed=11)
    other = decks.render(path, corner, seed=23)
    assert first == again
    assert first != other


def test_a_fin_count_that_is_no_number_fails_under_mismatch(setup):
    path, corner = setup
    with pytest.raises(decks.DeckError, match="fin count"):
        decks.render(path, corner, {"fins": "{2*width}"}, seed=11)


def test_title_is_never_read_as_a_device(tmp_path):
    path = tmp_path / "bench.sp"
    path.write_text("N-well bench\nNdevice a b 0 0 nmos_lvt l=20n nfin=2\n.end\n")
    text = decks.render(path, Corner(tmp_path), seed=11)
    assert text.splitlines()[0] == "N-well bench"


def test_a_deck_without_title_or_endc_fails(tmp_path):
    with pytest.raises(decks.DeckError):
        decks.split("\n.param a=1\n")
    with pytest.raises(decks.DeckError, match="endc"):
        decks.split("title\n.control\nop\n")


def test_a_garbled_parameter_line_fails():
    with pytest.raises(decks.DeckError):
        decks.declared("title\n.param a={1 + b\n")
    with pytest.raises(decks.DeckError):
        decks.declared("title\n.param 5=a\n")


def test_quiet_models_are_the_cards_with_noise_off(tmp_path):
    models = tmp_path / "models.pm"
    models.write_text(".model nmos_lvt bsimcmg_va type=1\n+ nfin=1 noia=6e39\n"
                      ".model pmos_lvt bsimcmg_va type=-1\n+ vth0=0.2\n** end\n")
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.include {models}\n")
    lines = decks.quiet_models(header).splitlines()
    assert lines == [".model nmos_lvt_quiet bsimcmg_va type=1", "+ nfin=1 noia=6e39",
                     "+ntnoi = 0 noia = 0 noib = 0 noic = 0",
                     ".model pmos_lvt_quiet bsimcmg_va type=-1", "+ vth0=0.2",
                     "+ntnoi = 0 noia = 0 noib = 0 noic = 0"]


def test_quiet_models_need_the_model_file(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f".include {tmp_path / 'absent.pm'}\n")
    with pytest.raises(decks.DeckError):
        decks.quiet_models(header)
