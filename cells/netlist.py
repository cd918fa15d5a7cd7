#!/usr/bin/env python3
"""Netlist the xschem leaf cells and add their estimated parasitics.

Every device gets source and drain junction areas from its fin count, and
every net inside a cell that is not a port gets 0.15 fF times wire_scale.
"""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

FIN_PITCH = 27e-9
DIFFUSION_LENGTH = 34e-9
WIRE_CAP = "0.15f"
NON_ELEMENTS = {"ipin.sym", "opin.sym", "iopin.sym", "lab_pin.sym", "lab_wire.sym",
                "title.sym", "noconn.sym"}

HERE = Path(__file__).resolve().parent


class NetlistError(Exception):
    pass


def junction(nfin):
    area = nfin * FIN_PITCH * DIFFUSION_LENGTH
    perimeter = nfin * 2 * (FIN_PITCH + DIFFUSION_LENGTH)
    return area, perimeter


def parse_nfin(line):
    match = re.search(r"\bnfin\s*=\s*([0-9]+)(?:\s|$)", line, re.IGNORECASE)
    if not match:
        raise NetlistError(f"device without a whole fin count: {line.strip()}")
    nfin = int(match.group(1))
    if nfin < 1:
        raise NetlistError(f"device with no fins: {line.strip()}")
    return nfin


def add_parasitics(text):
    """Return the subcircuit text with junction areas and wire loads added."""
    lines = text.splitlines()
    out = []
    ports = None
    nets = []
    cell = None
    for raw in lines:
        line = raw.rstrip()
        words = line.split()
        if not words or line.startswith("*"):
            out.append(line)
            continue
        key = words[0].lower()
        if key == ".subckt":
            if cell is not None:
                raise NetlistError("nested .subckt")
            cell = words[1]
            ports = {w.lower() for w in words[2:] if "=" not in w}
            out.append(line)
            continue
        if key.startswith(".ends"):
            if cell is None:
                raise NetlistError(".ends without .subckt")
            for index, net in enumerate(nets):
                out.append(f"Cwire{index} {net} 0 {{{WIRE_CAP} * wire_scale}}")
            out.append(line)
            cell = "done"
            continue
        if line.startswith("+"):
            raise NetlistError(f"continuation line not expected: {line}")
        if cell is None or cell == "done":
            if key in (".end",):
                out.append(line)
                continue
            raise NetlistError(f"line outside the subcircuit: {line}")
        prefix = key[0]
        if prefix == "n":
            if len(words) < 6:
                raise NetlistError(f"device with fewer than four terminals: {line}")
            nfin = parse_nfin(line)
            area, perimeter = junction(nfin)
            terminals = words[1:5]
            line = (f"{line} asej={area:.4e} adej={area:.4e}"
                    f" psej={perimeter:.4e} pdej={perimeter:.4e}")
        elif prefix in "rc":
            terminals = words[1:3]
        elif prefix == "x":
            terminals = [w for w in words[1:-1] if "=" not in w]
        else:
            raise NetlistError(f"element kind not allowed in a leaf cell: {line}")
        for net in terminals:
            low = net.lower()
            if low != "0" and low not in ports and low not in nets:
                nets.append(low)
        out.append(line)
    if cell is None:
        raise NetlistError("no .subckt in the netlist")
    if cell != "done":
        raise NetlistError("no .ends in the netlist")
    return "\n".join(out) + "\n"


def count_elements(schematic):
    count = 0
    for line in Path(schematic).read_text().splitlines():
        match = re.match(r"C \{([^}]*)\}", line)
        if match and Path(match.group(1)).name not in NON_ELEMENTS:
            count += 1
    return count


def netlisted_elements(text):
    return sum(1 for line in text.splitlines()
               if line[:1].lower() in "nrcx" and not line.startswith("Cwire"))


def run_xschem(schematic, workdir, rcfile):
    env = dict(os.environ)

    # xschem may exit with no netlist where HOME has no .xschem folder
    if not env.get("HOME"):
        env["HOME"] = str(workdir)
    (Path(env["HOME"]) / ".xschem").mkdir(parents=True, exist_ok=True)
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
               "--tcl", "set undo_type memory; set lvs_netlist 1",
               "-o", str(workdir), str(schematic)]
    result = subprocess.run(command, capture_output=True, text=True, env=env)
    produced = Path(workdir) / (Path(schematic).stem + ".spice")
    if result.returncode != 0 or not produced.exists():
        raise NetlistError(f"xschem failed on {schematic}: {result.stderr.strip()}")
    text = produced.read_text()
    if "**.subckt" in text or ".subckt" not in text:
        raise NetlistError(f"xschem wrote no subcircuit for {schematic}")

    # xschem drops an instance whose symbol it cannot read, without an error
    expected = count_elements(schematic)
    found = netlisted_elements(text)
    if found != expected:
        raise NetlistError(f"{schematic}: {expected} instances drawn, {found} netlisted")
    return text


def build(schematics, outdir, rcfile):
    outdir.mkdir(parents=True, exist_ok=True)
    for schematic in schematics:
        with tempfile.TemporaryDirectory() as work:
            text = run_xschem(schematic, work, rcfile)
        spice = add_parasitics(text)
        (outdir / (schematic.stem + ".spice")).write_text(spice)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("schematics", nargs="*", type=Path)
    parser.add_argument("--out", type=Path, default=Path("build/cells"))
    parser.add_argument("--rcfile", type=Path, default=HERE / "xschemrc")
    args = parser.parse_args(argv)
    schematics = args.schematics or sorted(HERE.glob("*.sch"))
    if not schematics:
        print("netlist: no schematics", file=sys.stderr)
        return 1
    try:
        build(schematics, args.out, args.rcfile)
    except NetlistError as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
