"""Thermal-node nodesets for the kit's HBTs."""

# From its zero start, Newton can drive an npn13G2 thermal node to an impossible temperature,
# where the VBIC model returns NaN, and ngspice replaces only the first NaN of a process.
# A nodeset holds every thermal node at ambient until the first solve has converged.

import re
from pathlib import Path


class NetlistError(ValueError):
    """A netlist that the walk cannot read."""

# The kit's four-terminal HBT cells; each holds one VBIC device whose thermal node is t.
HBT_CELLS = ("npn13g2", "npn13g2l", "npn13g2v")
# Ambient rise that every thermal node starts from.
START_RISE = 0.0
MARK = "* thermal nodes start at ambient"


def logical_lines(text, lower=True):
    """Lines with continuations joined and comments dropped, in lower case unless asked."""
    lines = []
    for raw in (text.lower() if lower else text).splitlines():
        line = re.split(r";|\s\$", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing to continue: {raw}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def instance_cell(words):
    """Cell name of an X line: the last word that is not a parameter."""
    names = [word for word in words[1:] if "=" not in word]
    if len(names) < 2:
        raise NetlistError(f"instance line without nodes and a cell: {' '.join(words)}")
    return names[-1]


def read_cells(texts):
    """Instance lines of the top level and of each subcircuit, from netlist texts."""
    top, cells, current = [], {}, None
    for text in texts:
        for line in logical_lines(text):
            words = line.split()
            if words[0] == ".subckt":
                if current is not None or len(words) < 2:
                    raise NetlistError(f"unexpected subcircuit line: {line}")
                current = words[1]
                cells[current] = []
            elif words[0] == ".ends":
                if current is None:
                    raise NetlistError(f".ends outside a subcircuit: {line}")
                current = None
            elif words[0].startswith("x"):
                (top if current is None else cells[current]).append(words)
    if current is not None:
        raise NetlistError(f"subcircuit {current} has no .ends")
    return top, cells


def hbt_paths(top, cells, depth_limit=16):
    """Hierarchical names of every kit HBT instance under the top level."""
    paths = []

    def walk(instances, prefix, depth):
        if depth > depth_limit:
            raise NetlistError(f"subcircuits nest deeper than {depth_limit} at {prefix}")
        for words in instances:
            cell = instance_cell(words)
            name = prefix + words[0]
            if cell in HBT_CELLS:
                paths.append(name)
            elif cell in cells:
                walk(cells[cell], name + ".", depth + 1)

    walk(top, "", 0)
    return paths


def nodesets(texts):
    """Nodeset lines that start every HBT's thermal node at ambient."""
    top, cells = read_cells(texts)
    paths = hbt_paths(top, cells)
    return "".join(f".nodeset v({path}.t)={START_RISE:g}\n" for path in paths)


def deck_nodesets(deck, files):
    """Nodesets for a deck text and the project netlists it includes."""
    texts = [Path(name).read_text() for name in files]
    return nodesets(texts + [deck])


def project_files(deck, folder, kit_root, depth_limit=8):
    """Project netlists that a deck includes, followed through their own includes."""
    found = []

    def follow(text, base, depth):
        if depth > depth_limit:
            raise NetlistError(f"includes nest deeper than {depth_limit} under {base}")
        for line in logical_lines(text, lower=False):
            words = line.split()
            if words[0].lower() != ".include":
                continue
            if len(words) != 2:
                raise NetlistError(f"unreadable include line: {line}")
            path = Path(words[1].strip("'\""))
            if not path.is_absolute():
                path = Path(base) / path
            if Path(kit_root) in path.resolve().parents or path in found:
                continue
            if not path.is_file():
                raise NetlistError(f"included file not found: {path}")
            found.append(path)
            follow(path.read_text(), path.parent, depth + 1)

    follow(deck, folder, 0)
    return found


def with_nodesets(deck, folder, kit_root):
    """The deck with its HBT thermal nodes started at ambient, ahead of its control block."""
    if MARK in deck:
        return deck
    files = project_files(deck, folder, kit_root)
    lines = MARK + "\n" + nodesets([Path(name).read_text() for name in files] + [deck])
    marks = [".control", ".end"]
    for mark in marks:
        index = next((k for k, line in enumerate(deck.splitlines())
                      if line.strip().lower() == mark), None)
        if index is not None:
            rows = deck.splitlines()
            return "\n".join(rows[:index]) + "\n" + lines + "\n".join(rows[index:]) + "\n"
    raise NetlistError("deck has neither a control block nor an end line")
