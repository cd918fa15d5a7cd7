"""Seeded threshold mismatch for every BSIM-CMG device of a deck.

Each instance of a subcircuit gets its own copy, so that two instances of one cell
differ. A device's delvtrand is drawn from its seed and its full instance path alone,
so adding a device elsewhere leaves the others' draws unchanged.
"""

import math
import re
import zlib

import numpy as np

SIGMA_ONE_FIN = 0.020
SEEDS = (11, 23, 37, 41, 59)


class MismatchError(Exception):
    pass


def parse_subcircuits(text):
    """Subcircuit bodies by lower-case name: (header words, body lines)."""
    circuits = {}
    current = None
    for line in join_continuations(text):
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt":
            if current is not None:
                raise MismatchError(f"nested .subckt {words[1]}")
            current = words[1].lower()
            circuits[current] = (words, [])
        elif key.startswith(".ends"):
            if current is None:
                raise MismatchError(".ends without .subckt")
            current = None
        elif current is not None:
            circuits[current][1].append(line)
    if current is not None:
        raise MismatchError(f"no .ends for {current}")
    return circuits


def join_continuations(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def device_offset(seed, path, nfin):
    rng = np.random.default_rng([seed, zlib.crc32(path.lower().encode())])
    return float(rng.normal(0.0, SIGMA_ONE_FIN / math.sqrt(nfin)))


def with_offset(line, seed, path):
    match = re.search(r"\bnfin\s*=\s*([0-9]+)\b", line, re.IGNORECASE)
    if not match or int(match.group(1)) < 1:
        raise MismatchError(f"device without a fin count: {line}")
    if re.search(r"\bdelvtrand\s*=", line, re.IGNORECASE):
        raise MismatchError(f"device already has delvtrand: {line}")
    offset = device_offset(seed, path, int(match.group(1)))
    return f"{line} delvtrand={offset:.6e}"


def instance_parts(words):
    """Nodes, subcircuit name and parameters of an instance line."""
    plain = [w for w in words[1:] if "=" not in w]
    params = [w for w in words[1:] if "=" in w]
    if not plain:
        raise MismatchError(f"instance without a subcircuit: {' '.join(words)}")
    return plain[:-1], plain[-1], params


def apply(definitions, top, seed):
    """Return definitions and top text with every device of the hierarchy offset.

    `definitions` holds every subcircuit (cells, blocks and the bench's own) and `top`
    the deck's elements. Subcircuits that hold no device pass through unchanged.
    """
    circuits = parse_subcircuits(definitions)
    holds_devices = {}

    def has_devices(name):
        if name not in holds_devices:
            if name not in circuits:
                raise MismatchError(f"unknown subcircuit {name}")
            found = False
            for line in circuits[name][1]:
                words = line.split()
                if not words or words[0].startswith("*"):
                    continue
                if words[0][0] in "nN":
                    found = True
                elif words[0][0] in "xX":
                    found = has_devices(instance_parts(words)[1].lower()) or found
            holds_devices[name] = found
        return holds_devices[name]

    emitted = []
    counter = [0]

    def emit(name, path):
        header, body = circuits[name]
        counter[0] += 1
        copy = f"{header[1]}__mm{counter[0]}"
        lines = [" ".join([header[0], copy] + header[2:])]
        for line in body:
            lines.append(rewrite(line, path))
        lines.append(".ends")
        emitted.append("\n".join(lines))
        return copy

    def rewrite(line, path):
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            return line
        first = words[0][0].lower()
        if first == "n":
            return with_offset(line, seed, f"{path}.{words[0]}")
        if first == "x":
            nodes, name, params = instance_parts(words)
            if name.lower() not in circuits:
                raise MismatchError(f"unknown subcircuit {name}")
            if has_devices(name.lower()):
                copy = emit(name.lower(), f"{path}.{words[0]}")
                return " ".join([words[0]] + nodes + [copy] + params)
        return line

    if re.search(r"^\s*\.subckt", top, re.IGNORECASE | re.MULTILINE):
        raise MismatchError("a subcircuit in the top text; put it in the definitions")
    new_top = "\n".join(rewrite(line, "") for line in join_continuations(top))
    return definitions + "\n" + "\n\n".join(emitted) + "\n", new_top
