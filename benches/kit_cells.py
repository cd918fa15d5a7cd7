#!/usr/bin/env python3
"""Schematic netlists of the kit's standard cells that a bench uses, in a form this ngspice runs.

The kit's schematic netlist names its transistors M... with a W that BSIM-CMG does not take.
Each cell is written under the name of its use in the benches, with its devices renamed N...,
W left out, and the junction areas and wire loads that cells/netlist.py gives the project's
cells. The kit's own names are kept out, since signoff puts the kit's extracted netlist in
place of any cell that carries one.
"""

import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "cells"))
from netlist import NetlistError, add_parasitics  # noqa: E402

KIT_NETLIST = "asap7/netlist/asap7sc7p5t_28_R.cdl"
CELLS = {"DFFHQNx1_ASAP7_75t_R": "logic_register"}
WIDTH = re.compile(r"\s+w=\S+", re.IGNORECASE)


class KitError(Exception):
    pass


def cell_lines(lines, cell, name):
    """The cell's subcircuit under `name`, with its devices renamed and without W."""
    keep, inside = [], False
    for line in lines:
        words = line.split()
        if not inside:
            if words[:2] and words[0].lower() == ".subckt" and words[1] == cell:
                inside = True
                keep.append(f".subckt {name} {' '.join(words[2:])}")
            continue
        if words[:1] and words[0].lower() == ".ends":
            keep.append(".ends")
            return keep
        if not words or line.startswith("*"):
            continue
        if not re.match(r"^M", words[0], re.IGNORECASE):
            raise KitError(f"{cell}: element not understood: {line.strip()}")
        keep.append(WIDTH.sub("", "N" + line.strip()[1:]))
    raise KitError(f"{cell} has no .ENDS" if inside else f"cell {cell} not in the kit's netlist")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", required=True, type=Path)
    arguments = parser.parse_args()
    try:
        kit = Path(os.environ["PDK_ROOT"]) / KIT_NETLIST
        lines = kit.read_text().splitlines()
        arguments.out.mkdir(parents=True, exist_ok=True)
        for cell, name in CELLS.items():
            text = add_parasitics("\n".join(cell_lines(lines, cell, name)))
            header = f"* {cell} as {name}, made by benches/kit_cells.py from the kit's schematic netlist\n"
            (arguments.out / f"{name}.sp").write_text(header + text)
    except KeyError:
        print("kit cells: PDK_ROOT is unset", file=sys.stderr)
        return 1
    except (OSError, KitError, NetlistError) as error:
        print(f"kit cells: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
