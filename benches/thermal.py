"""Heated operating points of the kit's HBTs."""

# Newton with each npn13G2's thermal node in the matrix can drive that node thousands of
# kelvin below ambient, where the VBIC model returns NaN. So every deck solves with
# self-heating off (selft=0 on each instance, through the hbt_selft parameter) and then
# sets each device's temperature from its own power, round by round.

import re
from pathlib import Path


class NetlistError(ValueError):
    """A netlist that the walk cannot read."""


# The kit's HBT cell that the project uses; its VBIC device is qnpn13g2.
HBT_CELL = "npn13g2"
# Other kit HBT cells, whose thermal resistance follows other laws
OTHER_HBT_CELLS = ("npn13g2l", "npn13g2v", "npn13g2_5t", "npn13g2l_5t", "npn13g2v_5t")
SELF_HEATING_PARAMETER = "selft={hbt_selft}"

# Thermal resistance of npn13G2, 3.26e3 (4/Nx)^0.9 K/W. rci is 12.9 (4/Nx) ohm in every
# model section, so it gives Nx; the model's cth reads 1e-12 below Nx=4 and cannot.
RTH_AT_NX4 = 3.26e3
RCI_AT_NX4 = 12.9
RTH_EXPONENT = 0.9
# Rounds end once every device's temperature agrees with its own power within SETTLED
# kelvin (about 0.2 mV of Vbe), or after MAX_ROUNDS. A latch with its clock balanced has
# more than one DC state, and each fresh op can land in another, so its devices may never
# settle; the deck then prints the largest change left for the bench to judge.
SETTLED = 0.1
MAX_ROUNDS = 2

# Control line that a deck writes where it wants its heated operating point
HEATED_OP = "heated_op"
MODES = ("frozen", "live")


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
            # Join 'name = value' so that each parameter is one word.
            words = re.sub(r"\s*=\s*", "=", line).split()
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
    """Hierarchical names of every npn13G2 instance under the top level.

    Raises on an instance without the self-heating parameter, which would carry its
    thermal node into Newton, and on the kit's other HBT cells.
    """
    paths = []

    def walk(instances, prefix, depth):
        if depth > depth_limit:
            raise NetlistError(f"subcircuits nest deeper than {depth_limit} at {prefix}")
        for words in instances:
            cell = instance_cell(words)
            name = prefix + words[0]
            if cell == HBT_CELL:
                if SELF_HEATING_PARAMETER not in words:
                    raise NetlistError(f"{name} lacks {SELF_HEATING_PARAMETER}")
                paths.append(name)
            elif cell in OTHER_HBT_CELLS:
                raise NetlistError(f"{name} is a {cell}, whose thermal resistance has no rule here")
            elif cell in cells:
                walk(cells[cell], name + ".", depth + 1)

    walk(top, "", 0)
    return paths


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


def rise_lines(paths):
    """Each device's temperature rise from its power in the last solution, into thermal_rise."""
    lines = []
    for index, path in enumerate(paths):
        device = f"@q.{path}.qnpn13g2"
        model = f"@{path}:npn13g2_nx_vbic"
        lines.append(f"let thermal_rise[{index}] = {device}[p] * {RTH_AT_NX4:g} * "
                     f"({model}[rci] / {RCI_AT_NX4:g}) ^ {RTH_EXPONENT:g}")
    return lines


def check_lines():
    """The largest difference between the rises from the last solution and those applied."""
    return ["let thermal_change = vecmax(abs(thermal_rise - thermal_applied))"]


def heating_rounds(paths, rounds=MAX_ROUNDS, settled=SETTLED):
    """Control lines: an isothermal solve, then rounds of device temperatures until settled.

    Each op makes a plot of its own, so the rises are kept in an empty plot of their own,
    where a let costs a fraction of what it costs beside a solution's vectors, and the last
    solve's plot is made current at the end, after the rounds used and the largest
    change of the last one are printed as heated_rounds and heated_change_k.
    """
    if not paths:
        return ["op"]
    lines = ["* heated operating point: isothermal solve, then each npn13G2 at its own power",
             "op", "set thermal_solved = $curplot", "setplot new", "set thermal_store = $curplot",
             f"let thermal_rise = vector({len(paths)}) * 0", "let thermal_applied = thermal_rise",
             "let thermal_round = 0", f"repeat {rounds}", "setplot $thermal_store"]
    lines += rise_lines(paths) + check_lines()
    lines += [f"if thermal_change < {settled:g}", "break", "end"]
    lines += [f"alter @q.{path}.qnpn13g2[dtemp] = thermal_rise[{index}]"
              for index, path in enumerate(paths)]
    lines += ["let thermal_applied = thermal_rise", "let thermal_round = thermal_round + 1", "op",
              "set thermal_solved = $curplot", "end"]
    # Check the last solution whether or not the rounds ran out.
    lines += ["setplot $thermal_store"] + rise_lines(paths) + check_lines()
    lines += ["echo heated_rounds = $&thermal_round", "echo heated_change_k = $&thermal_change",
              "setplot $thermal_solved"]
    return lines


def heated(deck, folder, kit_root, mode="frozen"):
    """The deck with the self-heating parameter set and each heated_op line expanded.

    frozen: selft=0 on every npn13G2 and each heated_op line becomes the rounds, so that
    later analyses run at the solved temperatures. live: selft=1, the kit's own thermal
    node in every device, and heated_op is a plain op. Sources solve at their dc values in
    an op and start from their waveforms at time 0 in a transient, so a bench gives each
    data and clock source a dc value at zero differential and its common mode.
    """
    if mode not in MODES:
        raise NetlistError(f"self-heating mode {mode!r} is not one of {', '.join(MODES)}")
    rows = deck.splitlines()
    if not rows or rows[0].lstrip().startswith("."):
        raise NetlistError("deck has no title line")
    files = project_files(deck, folder, kit_root)
    texts = [Path(name).read_text() for name in files] + [deck]
    paths = hbt_paths(*read_cells(texts))
    marks = [k for k, row in enumerate(rows) if row.strip().lower() == HEATED_OP]
    if paths and mode == "frozen" and not marks:
        raise NetlistError(f"deck holds {len(paths)} npn13G2 but no {HEATED_OP} line")
    expansion = heating_rounds(paths) if mode == "frozen" else ["op"]
    body = []
    for k, row in enumerate(rows[1:], 1):
        body += expansion if k in marks else [row]
    selft = 0 if mode == "frozen" else 1
    return "\n".join([rows[0], f".param hbt_selft={selft}"] + body) + "\n"
