"""Plain ngspice decks of a bench, made ready to run at one corner."""

import re
from pathlib import Path

import mismatch

ROOT_MARK = "$ROOT"
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
PARAM_LINE = re.compile(r"^\s*\.param\s+", re.IGNORECASE)
ASSIGNMENT = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)\s*=\s*")
FINS = re.compile(r"\bnfin\s*=\s*\{\s*([A-Za-z_][A-Za-z0-9_]*)\s*\}", re.IGNORECASE)


class DeckError(Exception):
    pass


def parameter_values(text):
    """(name, start, end) of each value on one .param line; a value in braces may hold spaces."""
    match = PARAM_LINE.match(text)
    if not match:
        return []
    found = []
    position = match.end()
    while position < len(text):
        if text[position].isspace():
            position += 1
            continue
        name = ASSIGNMENT.match(text, position)
        if not name:
            raise DeckError(f"parameter line not understood: {text.strip()}")
        start = name.end()
        if text.startswith("{", start):
            depth = 0
            for end in range(start, len(text)):
                depth += {"{": 1, "}": -1}.get(text[end], 0)
                if depth == 0:
                    break
            if depth:
                raise DeckError(f"unclosed brace: {text.strip()}")
            end += 1
        else:
            end = start
            while end < len(text) and not text[end].isspace():
                end += 1
            if end == start:
                raise DeckError(f"parameter {name.group(1)} has no value: {text.strip()}")
        found.append((name.group(1).lower(), start, end))
        position = end
    return found


def split(text):
    """Title, netlist lines and control lines (from .control to .endc) of a deck."""
    lines = text.splitlines()
    if not lines or not lines[0].strip():
        raise DeckError("a deck begins with its title line")
    netlist, control = [], []
    inside = False
    for line in lines[1:]:
        word = line.strip().lower()
        if word.startswith(".control"):
            if inside or control:
                raise DeckError("a deck has one .control section")
            inside = True
        if inside:
            control.append(line)
        elif word != ".end":
            netlist.append(line)
        if word.startswith(".endc"):
            inside = False
    if inside:
        raise DeckError("no .endc after .control")
    return lines[0], netlist, control


def declared(text):
    """Default value text of every .param of a deck's netlist, by lower-case name."""
    _, netlist, _ = split(text)
    values = {}
    for line in netlist:
        for name, start, end in parameter_values(line):
            values[name] = line[start:end]
    return values


def set_parameters(lines, values):
    """Netlist lines with the given .param values put in; every name must be declared."""
    wanted = {name.lower(): value for name, value in values.items()}
    found = set()
    result = []
    for line in lines:
        for name, start, end in reversed(parameter_values(line)):
            if name in wanted:
                line = line[:start] + number(wanted[name]) + line[end:]
                found.add(name)
        result.append(line)
    missing = sorted(set(wanted) - found)
    if missing:
        raise DeckError(f"the deck declares no parameter {', '.join(missing)}")
    return result


def number(value):
    if isinstance(value, bool) or not isinstance(value, (int, float, str)):
        raise DeckError(f"parameter value {value!r} is not a number")
    if isinstance(value, str):
        return value
    return f"{value:.10g}"


def included(line, root):
    """The file that a `.include $ROOT/...` line names, or None for any other line."""
    match = INCLUDE.match(line)
    if not match or not match.group(1).startswith(ROOT_MARK + "/"):
        return None
    path = Path(root) / match.group(1)[len(ROOT_MARK) + 1:]
    if not path.is_file():
        raise DeckError(f"included file missing: {path}")
    return path


def with_root(lines, root):
    """Each `.include $ROOT/...` checked and given the project's path."""
    result = []
    for line in lines:
        path = included(line, root)
        result.append(f".include {path}" if path else line.replace(ROOT_MARK, str(root)))
    return result


def expanded(lines, root):
    """Each `.include $ROOT/...` replaced by the text of its file."""
    result = []
    for line in lines:
        path = included(line, root)
        result.extend(path.read_text().splitlines() if path else [line.replace(ROOT_MARK, str(root))])
    return result


def subcircuits_apart(lines):
    """Subcircuit definitions and the other lines, each as text."""
    definitions, top = [], []
    inside = False
    for line in lines:
        word = line.strip().lower()
        if word.startswith(".subckt"):
            inside = True
        (definitions if inside else top).append(line)
        if word.startswith(".ends"):
            inside = False
    return "\n".join(definitions) + "\n", "\n".join(top) + "\n"


def fins_resolved(lines, values):
    """A fin count given as {name} replaced by that parameter's number, which mismatch reads."""
    def value(match):
        text = values.get(match.group(1).lower())
        if text is None or not re.fullmatch(r"[0-9]+", text.strip()):
            raise DeckError(f"fin count {match.group(0)} is not a whole number here")
        return f"nfin={text.strip()}"
    return [FINS.sub(value, line) for line in lines]


def render(path, corner, values=None, seed=None, models=""):
    """A deck ready for ngspice at the corner: its header and cells first, then `models`
    (extra model cards), then the deck with its parameters set.

    With a seed, every device of the deck and of the subcircuits it uses gets the seed's
    threshold offsets; the included files are then written out in full, the corner's cells
    are copied in rather than included, and the control section passes through untouched.
    """
    text = Path(path).read_text()
    title, netlist, control = split(text)
    netlist = set_parameters(netlist, values or {})
    control = [line.replace(ROOT_MARK, str(corner.root)) for line in control]
    head = [title, f".include {corner.header}"]
    if seed is None:
        body = [f".include {corner.netlist}", models] + with_root(netlist, corner.root)
        return "\n".join(head + body + control + [".end"]) + "\n"

    lines = fins_resolved(expanded(netlist, corner.root), declared("\n".join([title] + netlist)))
    definitions, top = subcircuits_apart(lines)
    definitions = corner.netlist.read_text() + "\n" + definitions
    try:
        definitions, top = mismatch.apply(definitions, top, seed)
    except mismatch.MismatchError as error:
        raise DeckError(f"seed {seed}: {error}") from None
    return "\n".join(head + [models, definitions, top] + control + [".end"]) + "\n"


def model_file(header):
    """The kit's model file that a corner's header includes."""
    for line in Path(header).read_text().splitlines():
        match = re.search(r"(\S+\.pm)\b", line)
        if match and line.lower().lstrip().startswith((".include", ".lib")):
            path = Path(match.group(1).strip("'\""))
            if path.is_file():
                return path
    raise DeckError(f"no model file named in {header}")


def quiet_models(header, names=("nmos_lvt", "pmos_lvt")):
    """Copies of the corner's cards, named NAME_quiet, with thermal and flicker noise set to zero."""
    lines = model_file(header).read_text().splitlines()
    out = []
    for name in names:
        starts = [i for i, line in enumerate(lines) if line.lower().split()[:2] == [".model", name]]
        if not starts:
            raise DeckError(f"model {name} not found")
        card = [re.sub(name, f"{name}_quiet", lines[starts[0]], count=1, flags=re.IGNORECASE)]
        for line in lines[starts[0] + 1:]:
            if line.lower().startswith(".model") or line.startswith("** "):
                break
            if line.startswith("+"):
                card.append(line)
        card.append("+ntnoi = 0 noia = 0 noib = 0 noic = 0")
        out += card
    return "\n".join(out) + "\n"
