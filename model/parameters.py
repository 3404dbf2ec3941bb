"""Model parameter file."""

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

SAMPLES_PER_UI = 16
UNIT_INTERVAL_PS = 62.5
SAMPLE_PS = UNIT_INTERVAL_PS / SAMPLES_PER_UI
TAP_BITS = 5
SLICERS = 7
TRIM_CODES = 16
LOOP_FIT_SAMPLES = 2048
NO_LOOP_FIT = -1

# Items and the count of values each takes (None: one or more)
RESPONSES = (
    ["main"]
    + [f"feedforward_bit{bit}" for bit in range(TAP_BITS)]
    + [f"loop_bit{bit}" for bit in range(TAP_BITS)]
    + ["sbuf0", "sbuf1"]
)
SCALARS = (
    "sample_delay_ps0", "sample_delay_ps1", "dac_full_scale_mv", "noise_mv",
    "bias_settle_ns", "twin_offset_mv", "datapath_offset_mv", "summer_limit_mv",
)
PER_SLICER = ("dac_gain_mv", "dac_offset_mv")
INTEGERS = ("samples_per_ui", "trim", "loop_fit_code")
ITEMS = ("corner",) + INTEGERS + tuple(RESPONSES) + SCALARS + PER_SLICER + ("loop_fit",)


class ParameterError(ValueError):
    """A parameter file that can't be used."""


@dataclass
class LaneParameters:
    """One corner's lane parameters, responses in volts, others in the units of their names."""

    corner: str
    samples_per_ui: int
    trim: int
    main: np.ndarray
    feedforward_bits: list
    loop_bits: list
    sbuf: list
    sample_delay_ps: tuple
    dac_gain_mv: np.ndarray
    dac_offset_mv: np.ndarray
    dac_full_scale_mv: float
    noise_mv: float
    bias_settle_ns: float
    twin_offset_mv: float
    datapath_offset_mv: float
    # Summer limiting, 0 for linear (interfaces, item 3)
    summer_limit_mv: float = 0.0
    # Fitted loop kernel at one feedback code, -1 for none
    loop_fit_code: int = NO_LOOP_FIT
    loop_fit: np.ndarray = field(default_factory=lambda: np.zeros(1))
    source: str = field(default="")

    def feedforward(self, code):
        """Return the feed-forward response of a code, bits superposed."""
        return superpose(self.feedforward_bits, code, len(self.main))

    def loop(self, code):
        """Return the loop recursion kernel of a code: the fitted kernel at its code, else the bits superposed."""
        length = max(len(kernel) for kernel in self.loop_bits)
        if code == self.loop_fit_code:
            return np.array(self.loop_fit, dtype=float)
        return superpose(self.loop_bits, code, length)

    def summer(self, linear):
        """Return the summer's output y of its linear sum u, both in volts: X tanh(u/X), or u at X = 0."""
        if self.summer_limit_mv == 0:
            return linear
        limit = self.summer_limit_mv / 1000
        return limit * np.tanh(np.asarray(linear) / limit)


def superpose(bits, code, length):
    """Return the sum of the responses of the bits set in code, padded to length."""
    if not 0 <= code < 2 ** TAP_BITS:
        raise ValueError(f"tap code {code} is outside 0 to {2 ** TAP_BITS - 1}")
    total = np.zeros(max(length, max(len(bit) for bit in bits)))
    for bit, response in enumerate(bits):
        if code >> bit & 1:
            total[: len(response)] += response
    return total


def number(text, where):
    """Return a finite float or raise."""
    try:
        value = float(text)
    except ValueError:
        raise ParameterError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ParameterError(f"{where}: {text!r} is not finite")
    return value


def integer(text, where):
    """Return an int or raise."""
    try:
        return int(text)
    except ValueError:
        raise ParameterError(f"{where}: {text!r} is not an integer") from None


def read_items(path):
    """Return {name: (line number, [fields])} of a parameter file."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"parameter file {path} is missing")
    items = {}
    for number_, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.split("#", 1)[0].split()
        if not text:
            continue
        name, fields = text[0], text[1:]
        where = f"{path}:{number_}"
        if name not in ITEMS:
            raise ParameterError(f"{where}: unknown item {name!r}")
        if name in items:
            raise ParameterError(f"{where}: {name} given twice (first on line {items[name][0]})")
        if not fields:
            raise ParameterError(f"{where}: {name} has no value")
        items[name] = (number_, fields)
    missing = [name for name in ITEMS if name not in items]
    if missing:
        raise ParameterError(f"{path}: missing {', '.join(missing)}")
    return items


def read_parameters(path):
    """Read and check a parameter file; raise ParameterError on any fault."""
    items = read_items(path)

    def where(name):
        return f"{path}:{items[name][0]}"

    def values(name, count=None):
        fields = items[name][1]
        if count is not None and len(fields) != count:
            raise ParameterError(f"{where(name)}: {name} takes {count} value(s), got {len(fields)}")
        return np.array([number(text, where(name)) for text in fields])

    def single(name):
        return float(values(name, 1)[0])

    corner_fields = items["corner"][1]
    if len(corner_fields) != 1:
        raise ParameterError(f"{where('corner')}: corner takes one name")
    whole = {}
    for name in INTEGERS:
        if len(items[name][1]) != 1:
            raise ParameterError(f"{where(name)}: {name} takes one value")
        whole[name] = integer(items[name][1][0], where(name))
    if whole["samples_per_ui"] != SAMPLES_PER_UI:
        raise ParameterError(
            f"{where('samples_per_ui')}: the model runs at {SAMPLES_PER_UI} samples a UI, "
            f"got {whole['samples_per_ui']}")
    if not 0 <= whole["trim"] < TRIM_CODES:
        raise ParameterError(f"{where('trim')}: trim code {whole['trim']} is outside 0 to 15")

    responses = {name: values(name) for name in RESPONSES}
    for bit in range(TAP_BITS):
        name = f"loop_bit{bit}"
        if responses[name][0] != 0:
            raise ParameterError(f"{where(name)}: {name}[0] must be 0, got {responses[name][0]}")

    scalars = {name: single(name) for name in SCALARS}
    for name in ("noise_mv", "bias_settle_ns", "dac_full_scale_mv", "summer_limit_mv"):
        if scalars[name] < 0:
            raise ParameterError(f"{where(name)}: {name} must not be negative")
    gains = values("dac_gain_mv", SLICERS)
    if np.any(gains <= 0):
        raise ParameterError(f"{where('dac_gain_mv')}: every DAC gain must be positive")

    # Fitted loop kernel
    fit_code = whole["loop_fit_code"]
    loop_fit = values("loop_fit")
    if fit_code == NO_LOOP_FIT:
        if len(loop_fit) != 1 or loop_fit[0] != 0:
            raise ParameterError(f"{where('loop_fit')}: loop_fit must be the single value 0 "
                                 f"when loop_fit_code is {NO_LOOP_FIT}")
    elif not 0 <= fit_code < 2 ** TAP_BITS:
        raise ParameterError(f"{where('loop_fit_code')}: loop_fit_code {fit_code} is outside -1 to 31")
    if loop_fit[0] != 0:
        raise ParameterError(f"{where('loop_fit')}: loop_fit[0] must be 0, got {loop_fit[0]}")
    if len(loop_fit) > LOOP_FIT_SAMPLES:
        raise ParameterError(f"{where('loop_fit')}: loop_fit has {len(loop_fit)} samples, "
                             f"at most {LOOP_FIT_SAMPLES}")

    return LaneParameters(
        corner=corner_fields[0],
        samples_per_ui=whole["samples_per_ui"],
        trim=whole["trim"],
        main=responses["main"],
        feedforward_bits=[responses[f"feedforward_bit{bit}"] for bit in range(TAP_BITS)],
        loop_bits=[responses[f"loop_bit{bit}"] for bit in range(TAP_BITS)],
        sbuf=[responses["sbuf0"], responses["sbuf1"]],
        sample_delay_ps=(scalars["sample_delay_ps0"], scalars["sample_delay_ps1"]),
        dac_gain_mv=gains,
        dac_offset_mv=values("dac_offset_mv", SLICERS),
        dac_full_scale_mv=scalars["dac_full_scale_mv"],
        noise_mv=scalars["noise_mv"],
        bias_settle_ns=scalars["bias_settle_ns"],
        twin_offset_mv=scalars["twin_offset_mv"],
        datapath_offset_mv=scalars["datapath_offset_mv"],
        summer_limit_mv=scalars["summer_limit_mv"],
        loop_fit_code=fit_code,
        loop_fit=loop_fit,
        source=str(path),
    )


def format_values(values):
    return " ".join(f"{value:.9g}" for value in values)


def write_parameters(path, parameters, comments=()):
    """Write a parameter file that read_parameters reads back."""
    lines = [f"# {text}" for text in comments]
    lines += [
        f"corner {parameters.corner}",
        f"samples_per_ui {parameters.samples_per_ui}",
        f"trim {parameters.trim}",
        f"main {format_values(parameters.main)}",
    ]
    lines += [f"feedforward_bit{bit} {format_values(response)}"
              for bit, response in enumerate(parameters.feedforward_bits)]
    lines += [f"loop_bit{bit} {format_values(kernel)}" for bit, kernel in enumerate(parameters.loop_bits)]
    lines += [f"sbuf{phase} {format_values(kernel)}" for phase, kernel in enumerate(parameters.sbuf)]
    lines += [
        f"sample_delay_ps0 {parameters.sample_delay_ps[0]:.6g}",
        f"sample_delay_ps1 {parameters.sample_delay_ps[1]:.6g}",
        f"dac_gain_mv {format_values(parameters.dac_gain_mv)}",
        f"dac_offset_mv {format_values(parameters.dac_offset_mv)}",
        f"dac_full_scale_mv {parameters.dac_full_scale_mv:.6g}",
        f"noise_mv {parameters.noise_mv:.6g}",
        f"bias_settle_ns {parameters.bias_settle_ns:.6g}",
        f"twin_offset_mv {parameters.twin_offset_mv:.6g}",
        f"datapath_offset_mv {parameters.datapath_offset_mv:.6g}",
        f"summer_limit_mv {parameters.summer_limit_mv:.6g}",
        f"loop_fit_code {parameters.loop_fit_code}",
        f"loop_fit {format_values(parameters.loop_fit)}",
    ]
    Path(path).write_text("\n".join(lines) + "\n")
