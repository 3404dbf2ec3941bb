"""Heated operating points of the kit's HBTs."""

# Newton with each npn13G2's thermal node in the matrix can drive that node thousands of
# kelvin below ambient, where the VBIC model returns NaN. So every deck solves with
# self-heating off (selft=0 on each instance, through the hbt_selft parameter) and then
# sets each device's temperature from its own power, round by round.

import re
from pathlib import Path
from typing import NamedTuple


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
# Rounds after the isothermal solve; each ends early once every device's temperature
# agrees with its own power within the bound that the runner gives (design review R31).
# A deck without latches settles in two; the third serves a latch that first solved at
# its balanced point, and the fourth a slicer search deck at fast passives with slow HBTs,
# whose hold pair moved 0.64, 0.72 and 0.37 K in rounds two to four. One drawn code set of
# the operating-point bench at tt changed by 1.13, 0.63, 0.23 and 0.64 K in its first four
# rounds and by 0.002 K in the fifth; the sixth is to spare.
MAX_ROUNDS = 6
# Largest temperature in kelvin that a readable power can give; NaN fails this test too
LARGEST_RISE = 1000

# Control line that a deck writes where it wants its heated operating point, with an
# optional mode label that the log names
HEATED_OP = "heated_op"
HEATED_OP_LINE = re.compile(r"^heated_op(?:\s+([a-z0-9_]+))?$", re.IGNORECASE)
MODES = ("frozen", "live")

# Latch and next-stage pairs that swap states with the decision (design review R30).
# With its clock at its common mode a latch solves in one state, one device of each pair
# hot, so each pair's devices take the mean of the two states' powers, weighted by the
# decision duty. The first device of each pair conducts while the slicer decides one
# (qp above qn).
SWITCHED_PAIRS = {
    "slicer": (("xmaster_track_p", "xmaster_track_n"), ("xmaster_hold_p", "xmaster_hold_n"),
               ("xslave_track_p", "xslave_track_n"), ("xslave_hold_p", "xslave_hold_n")),
    "next_input": (("xq1", "xq2"),),
    "demux14_latch": (("xtrack_p", "xtrack_n"), ("xhold_p", "xhold_n")),
    "div2_latch": (("xtrack_p", "xtrack_n"), ("xhold_p", "xhold_n")),
    # a clock buffer decides nothing; its pair is a clock pair below
    "demux14_clock_buffer": (),
}
# Clock pairs of the latches, which the clock switches half the time whatever the decision.
# With the clock at its common mode their split follows the latch's state, which a search
# deck near the switching point changes from round to round (0.28 K on the master clock
# pair at tt), so each device takes the pair's mean power.
CLOCK_PAIRS = {
    "slicer": (("xmaster_clock_t", "xmaster_clock_h"), ("xslave_clock_t", "xslave_clock_h")),
    "demux14_latch": (("xclock_track", "xclock_hold"),),
    "div2_latch": (("xclock_track", "xclock_hold"),),
    "demux14_clock_buffer": (("xpair_p", "xpair_n"),),
}
CLOCK_DUTY = 0.5
# Duty of the one state where the bench gives none, as under balanced data
DEFAULT_DUTY = 0.5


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


def walk_instances(top, cells, depth_limit=16):
    """Hierarchical names of every npn13G2 instance, and every switched-pair cell as {path: cell}.

    Raises on an instance without the self-heating parameter, which would carry its
    thermal node into Newton, and on the kit's other HBT cells.
    """
    paths, switched = [], {}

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
                if cell in SWITCHED_PAIRS:
                    switched[name] = cell
                walk(cells[cell], name + ".", depth + 1)

    walk(top, "", 0)
    return paths, switched


def hbt_paths(top, cells, depth_limit=16):
    """Hierarchical names of every npn13G2 instance under the top level."""
    return walk_instances(top, cells, depth_limit)[0]


def switched_pairs(paths, switched, duties=None):
    """(index of the device hot in the one state, index of its partner, duty) of every pair.

    duties maps an instance path of a switched-pair cell to the share of time that it
    decides one; an instance the bench does not name takes DEFAULT_DUTY.
    """
    duties = {path.lower(): duty for path, duty in (duties or {}).items()}
    strange = sorted(set(duties) - set(switched))
    if strange:
        raise NetlistError(f"duty given for {', '.join(strange)}, which holds no switched pair")
    index = {path: k for k, path in enumerate(paths)}
    pairs = []
    for instance, cell in switched.items():
        duty = duties.get(instance, DEFAULT_DUTY)
        if not 0 <= duty <= 1:
            raise NetlistError(f"duty {duty} of {instance} is not between 0 and 1")
        cell_pairs = [(one, other, duty) for one, other in SWITCHED_PAIRS[cell]]
        cell_pairs += [(one, other, CLOCK_DUTY) for one, other in CLOCK_PAIRS.get(cell, ())]
        for one, other, pair_duty in cell_pairs:
            names = (f"{instance}.{one}", f"{instance}.{other}")
            missing = [name for name in names if name not in index]
            if missing:
                raise NetlistError(f"{cell} {instance} lacks the npn13G2 {', '.join(missing)}")
            pairs.append((index[names[0]], index[names[1]], pair_duty))
    return pairs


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


def rth_lines(paths):
    """Each device's thermal resistance from its model's rci, into thermal_rth."""
    return [f"let thermal_rth[{index}] = {RTH_AT_NX4:g} * "
            f"(@{path}:npn13g2_nx_vbic[rci] / {RCI_AT_NX4:g}) ^ {RTH_EXPONENT:g}"
            for index, path in enumerate(paths)]


def power_lines(paths, pairs=()):
    """Each device's power in the last solution, a switched pair's at its duty, into thermal_power.

    With the pair frozen in one state, the partner's power is the other state's, so the
    device hot in the one state takes duty * hot + (1 - duty) * cold, whichever side the
    solve found, and the pair's rises no longer depend on the state that the latch took.
    A latch with no input can also solve at its balanced point, which no state of
    operation has and whose powers differ by up to 0.6 K of rise from a settled latch's
    (the lane at ss), so each pair keeps the powers of the most switched solve of its
    rounds (thermal_pair_mean and thermal_pair_spread, reset at each heated_op).
    """
    lines = [f"let thermal_power[{index}] = @q.{path}.qnpn13g2[p]" for index, path in enumerate(paths)]
    for number, (one, other, duty) in enumerate(pairs):
        lines += [f"let thermal_mean = (thermal_power[{one}] + thermal_power[{other}]) / 2",
                  f"let thermal_spread = abs(thermal_power[{one}] - thermal_power[{other}])",
                  f"let thermal_take = thermal_spread ge thermal_pair_spread[{number}]",
                  f"let thermal_pair_spread[{number}] = thermal_take * thermal_spread + "
                  f"(1 - thermal_take) * thermal_pair_spread[{number}]",
                  f"let thermal_pair_mean[{number}] = thermal_take * thermal_mean + "
                  f"(1 - thermal_take) * thermal_pair_mean[{number}]",
                  # Carry a NaN of this solve, which the comparison above would drop.
                  f"let thermal_shift = thermal_pair_spread[{number}] * {duty - 0.5:.6g} + "
                  f"0 * thermal_mean",
                  f"let thermal_power[{one}] = thermal_pair_mean[{number}] + thermal_shift",
                  f"let thermal_power[{other}] = thermal_pair_mean[{number}] - thermal_shift"]
    return lines


def rise_lines(paths, pairs=()):
    """Each device's temperature rise from its power in the last solution, into thermal_rise."""
    return power_lines(paths, pairs) + ["let thermal_rise = thermal_power * thermal_rth"]


def check_lines():
    """The largest difference between the rises from the last solution and those applied.

    vecmax passes over a NaN that is not the first element, so a zero times the mean is
    added, which carries any NaN into the change.
    """
    return ["let thermal_change = vecmax(abs(thermal_rise - thermal_applied)) + 0 * mean(thermal_rise)"]


def device_lines(count):
    """Index of the device with the largest change, into thermal_device."""
    return [f"let thermal_device = vecmax((abs(thermal_rise - thermal_applied) ge thermal_change)"
            f" * vector({count + 1}))"]


def solve_lines():
    """An op, its plot kept, and its status: ngspice sets sim_status to 1 after a failed analysis."""
    return ["op", "set thermal_solved = $curplot", "set thermal_status = $sim_status"]


def heating_rounds(paths, settled, label="op1", rounds=None, pairs=(), reset=False):
    """Control lines: an isothermal solve, then rounds of device temperatures until settled.

    Each op makes a plot of its own, so the rises are kept in an empty plot of their own,
    where a let costs a fraction of what it costs beside a solution's vectors, and the last
    solve's plot is made current at the end. The log names the mode (heated_mode), then
    either the rounds used, the largest change of the last one and the device that made it
    (heated_rounds, heated_change_k, heated_device), or the solve that failed (heated_failed,
    0 for the isothermal one). A failed solve or a power that is not finite ends the rounds
    before any alter, so no NaN reaches a dtemp.
    reset: set every dtemp to 0 first, so that the mode starts from its own rounds and no
    temperature of an earlier mode, failed or not, reaches its solves.
    """
    if not paths:
        return ["op"]
    rounds = MAX_ROUNDS if rounds is None else rounds
    lines = [f"* heated operating point {label}: isothermal solve, then each npn13G2 at its own power",
             f"echo heated_mode = {label}", f"echo heated_mode = {label} >> /dev/stderr"]
    lines += [f"alter @q.{path}.qnpn13g2[dtemp] = 0" for path in paths] if reset else []
    lines += solve_lines()
    # Give each vector a spare element, since ngspice cannot index a vector of one.
    lines += ["setplot new", "set thermal_store = $curplot",
              f"let thermal_power = vector({len(paths) + 1}) * 0", "let thermal_rth = thermal_power"]
    if pairs:
        lines += [f"let thermal_pair_spread = vector({len(pairs) + 1}) * 0 - 1",
                  f"let thermal_pair_mean = vector({len(pairs) + 1}) * 0"]
    lines += rth_lines(paths)
    lines += ["let thermal_rise = thermal_power", "let thermal_applied = thermal_power",
              "let thermal_round = 0", "let thermal_change = 0", "set thermal_failed = -1",
              "if $thermal_status > 0", "set thermal_failed = 0", "end",
              f"repeat {rounds}", "if $thermal_failed >= 0", "break", "end"]
    lines += rise_lines(paths, pairs) + check_lines()
    # Stop at a power that is not finite, before it reaches an alter. In a let, < and >
    # redirect, so comparisons there are written lt and ge.
    lines += [f"let thermal_finite = thermal_change lt {LARGEST_RISE}", "if thermal_finite eq 0",
              "set thermal_failed = $&thermal_round", "break", "end"]
    lines += [f"if thermal_change lt {settled:g}", "break", "end"]
    lines += [f"alter @q.{path}.qnpn13g2[dtemp] = thermal_rise[{index}]"
              for index, path in enumerate(paths)]
    lines += ["let thermal_applied = thermal_rise", "let thermal_round = thermal_round + 1"]
    lines += solve_lines() + ["setplot $thermal_store"]
    lines += ["if $thermal_status > 0", "set thermal_failed = $&thermal_round", "break", "end", "end"]
    # Check the last solution whether or not the rounds ran out.
    lines += ["if $thermal_failed < 0"] + rise_lines(paths, pairs) + check_lines()
    lines += device_lines(len(paths))
    lines += ["echo heated_rounds = $&thermal_round", "echo heated_change_k = $&thermal_change",
              "echo heated_device = $&thermal_device", "else", "echo heated_failed = $thermal_failed",
              "end", "setplot $thermal_solved"]
    return lines


class Expansion(NamedTuple):
    """A deck with its heated operating points written out."""

    text: str
    paths: list         # every npn13G2, in the order of the rounds' vectors
    labels: list        # mode label of each heated_op, in the deck's order
    optional: set = frozenset()     # labels inside an if or a loop, which may run never or often


# Control lines that open a block closed by end
OPENING = ("if", "while", "repeat", "dowhile", "foreach")


def heat_marks(rows):
    """({row index: mode label} of every heated_op line, labels inside an if or a loop).

    An unlabelled heated_op is op1, op2 and so on, in the deck's order.
    """
    marks, optional, depth = {}, set(), 0
    for k, row in enumerate(rows):
        words = row.split()
        first = words[0].lower() if words else ""
        depth += first in OPENING
        depth -= first == "end" and depth > 0
        if first != HEATED_OP:
            continue
        found = HEATED_OP_LINE.match(row.strip())
        if not found:
            raise NetlistError(f"unreadable heated operating point line: {row.strip()}")
        marks[k] = (found.group(1) or f"op{len(marks) + 1}").lower()
        if depth:
            optional.add(marks[k])
    labels = list(marks.values())
    doubled = sorted({label for label in labels if labels.count(label) > 1})
    if doubled:
        raise NetlistError(f"heated operating points share the mode label {', '.join(doubled)}")
    return marks, optional


def expanded(deck, folder, kit_root, mode="frozen", settled=None, duties=None):
    """The deck with the self-heating parameter set and each heated_op line expanded.

    frozen: selft=0 on every npn13G2 and each heated_op line becomes the rounds, so that
    later analyses run at the solved temperatures. live: selft=1, the kit's own thermal
    node in every device, and heated_op is a plain op. Sources solve at their dc values in
    an op and start from their waveforms at time 0 in a transient, so a bench gives each
    data and clock source a dc value at zero differential and its common mode.
    settled: the largest change in kelvin at which the rounds stop, by default the bound
    that the runner judges every bench's last change against.
    duties: {switched-pair instance path: share of time deciding one}, see SWITCHED_PAIRS.
    """
    if mode not in MODES:
        raise NetlistError(f"self-heating mode {mode!r} is not one of {', '.join(MODES)}")
    if settled is None:
        # Import here, since the runner imports this module.
        from benches.runner import HEATED_CHANGE_BOUND
        settled = HEATED_CHANGE_BOUND
    rows = deck.splitlines()
    if not rows or rows[0].lstrip().startswith("."):
        raise NetlistError("deck has no title line")
    files = project_files(deck, folder, kit_root)
    texts = [Path(name).read_text() for name in files] + [deck]
    paths, switched = walk_instances(*read_cells(texts))
    pairs = switched_pairs(paths, switched, duties)
    marks, optional = heat_marks(rows[1:])
    if paths and mode == "frozen" and not marks:
        raise NetlistError(f"deck holds {len(paths)} npn13G2 but no {HEATED_OP} line")
    body = []
    for k, row in enumerate(rows[1:]):
        if k not in marks:
            body.append(row)
        elif mode == "frozen":
            # Start every mode after the first from its own rounds.
            body += heating_rounds(paths, settled, marks[k], pairs=pairs, reset=k != min(marks))
        else:
            body.append("op")
    selft = 0 if mode == "frozen" else 1
    text = "\n".join([rows[0], f".param hbt_selft={selft}"] + body) + "\n"
    if mode != "frozen" or not paths:
        return Expansion(text, paths, [])
    return Expansion(text, paths, list(marks.values()), optional)


def heated(deck, folder, kit_root, mode="frozen", settled=None, duties=None):
    """The text of expanded()."""
    return expanded(deck, folder, kit_root, mode, settled, duties).text
