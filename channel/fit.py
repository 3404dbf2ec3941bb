"""Channel model generator.

Coupled RLGC model of a differential stripline with one connector, the
length that sets Sdd21 to -9.0 dB at 8 GHz, and the lumped ladder plus
lossless T line netlist that ngspice runs.

    python3 channel/fit.py [--out channel/channel.spice]
"""

import argparse
import math
import pathlib
import re
import sys

import numpy as np
from scipy.optimize import brentq, least_squares, nnls
import scipy.sparse
import scipy.sparse.linalg

LIGHT_SPEED = 299792458.0
REFERENCE_OHMS = 50.0
TARGET_DB = -9.0
TARGET_HZ = 8e9
PAD_FARAD = 180e-15
HERE = pathlib.Path(__file__).resolve().parent
NETLIST_PATH = HERE / "channel.spice"

# Board and connector
# Edge-coupled stripline, 5 mil traces in 0.5 oz copper, FR4-class laminate.
PARAMETERS = {
    "z_odd": 50.0,             # ohm, 100 ohm differential
    "z_even": 58.0,            # ohm, loose edge coupling
    "permittivity": 3.9,       # Dk at 1 GHz
    "loss_tangent": 0.020,     # Df at 1 GHz
    "dielectric_low_hz": 1e4,  # wideband Debye band edges
    "dielectric_high_hz": 1e11,
    "r_dc": 7.8,               # ohm/m, 127 um x 17.5 um copper
    "r_skin_1ghz": 66.0,       # ohm/m at 1 GHz, roughness included
    "connector_position": 0.4,  # share of the trace on the transmitter side
    "connector_l": 0.55e-9,    # H per pin
    "connector_k": 0.2,        # pin to pin coupling
    "connector_c": 0.09e-12,   # F per side per line to ground, via pads
    "connector_cm": 0.015e-12,  # F per side line to line
    "connector_r": 0.02,       # ohm per pin
}

# Ladder settings
LUMPED_SHARE = 0.12        # share of each segment's delay kept lumped
SECTION_DELAY = 2.5e-12    # s, largest delay of one lumped section
MATCH_HZ = 8e9             # T line impedance taken here
SKIN_POLES_HZ = np.logspace(6.5, 11.0, 7)
DIELECTRIC_POLES_HZ = np.logspace(6.0, 11.5, 12)
FIT_HZ = np.logspace(6.0, 10.9, 200)
TRIM_HZ = np.concatenate([np.linspace(50e6, 16e9, 50), np.linspace(17e9, 25e9, 6)])
TRIM_STEPS = 200           # evaluations of the ladder trim
TRIM_RANGE = 0.7           # largest log change of one branch


def check_parameters(parameters):
    """Raise on a missing, unknown or implausible parameter."""
    missing = sorted(set(PARAMETERS) - set(parameters))
    unknown = sorted(set(parameters) - set(PARAMETERS))
    if missing or unknown:
        raise ValueError(f"channel parameters missing {missing} unknown {unknown}")
    for name, value in parameters.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"channel parameter {name} is not a number: {value!r}")
    p = parameters
    if not 35.0 <= p["z_odd"] < p["z_even"] <= 90.0:
        raise ValueError("channel impedances out of range")
    if not 2.0 <= p["permittivity"] <= 6.0 or not 0.0 <= p["loss_tangent"] <= 0.05:
        raise ValueError("channel dielectric out of range")
    if not 0.0 < p["dielectric_low_hz"] < p["dielectric_high_hz"]:
        raise ValueError("channel dielectric band out of order")
    if p["r_dc"] <= 0.0 or p["r_skin_1ghz"] <= p["r_dc"]:
        raise ValueError("channel conductor loss out of range")
    if not 0.0 < p["connector_position"] < 1.0:
        raise ValueError("connector position out of range")
    for name in ("connector_l", "connector_c", "connector_cm", "connector_r"):
        if p[name] < 0.0:
            raise ValueError(f"channel parameter {name} is negative")
    if not 0.0 <= p["connector_k"] < 1.0:
        raise ValueError("connector coupling out of range")
    return p


# Dielectric and conductor

def debye_band(parameters):
    """Return (high-frequency permittivity, band strength) of the wideband Debye model."""
    p = parameters
    w1 = 2 * np.pi * p["dielectric_low_hz"]
    w2 = 2 * np.pi * p["dielectric_high_hz"]
    w = 2 * np.pi * 1e9
    shape = np.log((w2 + 1j * w) / (w1 + 1j * w)) / np.log(w2 / w1)
    # Solve eps_inf + strength * shape = Dk (1 - j Df) at 1 GHz.
    strength = p["permittivity"] * p["loss_tangent"] / -shape.imag
    eps_inf = p["permittivity"] - strength * shape.real
    return eps_inf, strength


def permittivity(frequency, parameters):
    """Complex relative permittivity, wideband Debye (causal)."""
    p = parameters
    w = 2 * np.pi * np.asarray(frequency, dtype=float)
    w1 = 2 * np.pi * p["dielectric_low_hz"]
    w2 = 2 * np.pi * p["dielectric_high_hz"]
    eps_inf, strength = debye_band(p)
    return eps_inf + strength * np.log((w2 + 1j * w) / (w1 + 1j * w)) / np.log(w2 / w1)


def skin_frequency(parameters):
    """Corner of the skin model R(f) = Re(r_dc sqrt(1 + j f / fs))."""
    p = parameters
    ratio = p["r_skin_1ghz"] / p["r_dc"]
    # Re(sqrt(1 + j x)) = sqrt((sqrt(1 + x^2) + 1) / 2), solve for x at 1 GHz.
    x = math.sqrt((2 * ratio * ratio - 1) ** 2 - 1)
    return 1e9 / x


def internal_impedance(frequency, parameters):
    """Conductor series impedance per line per metre, skin effect included."""
    f = np.asarray(frequency, dtype=float)
    return parameters["r_dc"] * np.sqrt(1 + 1j * f / skin_frequency(parameters))


def line_matrices(parameters):
    """Lossless per-unit-length L and C of each mode at 1 GHz."""
    p = parameters
    root = math.sqrt(permittivity(1e9, p).real) / LIGHT_SPEED
    return {
        "odd": (p["z_odd"] * root, root / p["z_odd"]),
        "even": (p["z_even"] * root, root / p["z_even"]),
    }


def modal_rlgc(frequency, parameters, mode="odd"):
    """Series impedance and shunt admittance per metre of one mode."""
    f = np.asarray(frequency, dtype=float)
    inductance, capacitance = line_matrices(parameters)[mode]
    scale = permittivity(f, parameters) / permittivity(1e9, parameters).real
    z = 2j * np.pi * f * inductance + internal_impedance(f, parameters)
    y = 2j * np.pi * f * capacitance * scale
    return z, y


# Two-port algebra

def abcd_line(z, y, length):
    gamma = np.sqrt(z * y)
    zc = np.sqrt(z / y)
    ch = np.cosh(gamma * length)
    sh = np.sinh(gamma * length)
    return np.array([[ch, zc * sh], [sh / zc, ch]])


def abcd_series(z):
    one = np.ones_like(z)
    return np.array([[one, z], [0 * one, one]])


def abcd_shunt(y):
    one = np.ones_like(y)
    return np.array([[one, 0 * one], [y, one]])


def cascade(*matrices):
    result = matrices[0]
    for matrix in matrices[1:]:
        result = np.einsum("ij...,jk...->ik...", result, matrix)
    return result


def s21(abcd, reference=REFERENCE_OHMS):
    a, b, c, d = abcd[0, 0], abcd[0, 1], abcd[1, 0], abcd[1, 1]
    return 2.0 / (a + b / reference + c * reference + d)


def connector_abcd(frequency, parameters, mode="odd"):
    """Connector as a lumped pi of via pads and pins."""
    p = parameters
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    sign = -1.0 if mode == "odd" else 1.0
    # Odd mode sees the pin coupling subtract and the line to line cap doubled.
    pin = p["connector_r"] + s * p["connector_l"] * (1 + sign * p["connector_k"])
    pad = s * (p["connector_c"] + (2 * p["connector_cm"] if mode == "odd" else 0.0))
    return cascade(abcd_shunt(pad), abcd_series(pin), abcd_shunt(pad))


def channel_abcd(frequency, length, parameters, mode="odd"):
    """Trace, connector, trace, connector to connector."""
    f = np.asarray(frequency, dtype=float)
    z, y = modal_rlgc(f, parameters, mode)
    near = parameters["connector_position"] * length
    return cascade(abcd_line(z, y, near), connector_abcd(f, parameters, mode),
                   abcd_line(z, y, length - near))


def sdd21(frequency, length, parameters=PARAMETERS):
    """Differential insertion gain, 100 ohm reference, complex."""
    return s21(channel_abcd(frequency, length, parameters, "odd"))


def scc21(frequency, length, parameters=PARAMETERS):
    """Common-mode insertion gain, 25 ohm reference, complex."""
    return s21(channel_abcd(frequency, length, parameters, "even"))


def db(value):
    return 20 * np.log10(np.abs(value))


def solve_length(parameters=PARAMETERS):
    """Trace length in metres that gives Sdd21 = -9.0 dB at 8 GHz."""
    check_parameters(parameters)
    error = lambda length: db(sdd21(TARGET_HZ, length, parameters)) - TARGET_DB
    return brentq(error, 0.01, 1.0, xtol=1e-7)


# Fits of the frequency-dependent parts

def fit_skin(parameters):
    """R0 + s L0 + sum of parallel R-L cells, per metre."""
    f = FIT_HZ
    s = 2j * np.pi * f
    target = internal_impedance(f, parameters)
    poles = 2 * np.pi * SKIN_POLES_HZ
    basis = np.array([np.ones_like(s), s * 1e-9] + [s / (s + pole) for pole in poles]).T
    rows = np.vstack([basis.real / target.real[:, None], basis.imag / np.abs(target)[:, None]])
    goal = np.concatenate([np.ones_like(f), target.imag / np.abs(target)])
    weights, _ = nnls(rows, goal)
    cells = [(r, r / pole) for r, pole in zip(weights[2:], poles) if r > 0]
    return {"r0": weights[0], "l0": weights[1] * 1e-9, "cells": cells}


def fit_dielectric(parameters):
    """Permittivity as eps_high + sum of series R-C branches (per unit capacitance)."""
    f = FIT_HZ
    s = 2j * np.pi * f
    target = permittivity(f, parameters)
    taus = 1.0 / (2 * np.pi * DIELECTRIC_POLES_HZ)
    basis = np.array([np.ones_like(s)] + [1.0 / (1 + s * tau) for tau in taus]).T
    # Weight real and imaginary parts apart, the loss is 2% of the real part.
    rows = np.vstack([basis.real / target.real[:, None], basis.imag / target.imag[:, None]])
    goal = np.concatenate([np.ones_like(f), np.ones_like(f)])
    weights, _ = nnls(rows, goal)
    branches = [(w, tau) for w, tau in zip(weights[1:], taus) if w > 0]
    return {"eps_high": weights[0], "branches": branches}


def skin_model(frequency, skin):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    z = skin["r0"] + s * skin["l0"]
    for r, l in skin["cells"]:
        z = z + r * s * l / (r + s * l)
    return z


def dielectric_model(frequency, dielectric):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    eps = dielectric["eps_high"] + 0 * s
    for w, tau in dielectric["branches"]:
        eps = eps + w / (1 + s * tau)
    return eps


# Ladder design

def segment_plan(length, parameters, skin, dielectric):
    """Lumped RLGC sections plus a lossless coupled delay for one trace segment.

    The T lines take (1 - LUMPED_SHARE) of the delay at the line's own
    impedance. The lumped sections keep the rest of the external L and the
    high-frequency C, all the conductor loss and every dielectric branch.
    Take the T line impedance from the lossy line, not from the external L
    alone, or the lumped part's impedance drifts and with it the loss.
    """
    eps_ref = permittivity(1e9, parameters).real
    eps_high = dielectric["eps_high"]
    share = LUMPED_SHARE
    values = {}
    for mode in ("odd", "even"):
        l_ext, c_ref = line_matrices(parameters)[mode]
        z, y = modal_rlgc(MATCH_HZ, parameters, mode)
        values[mode] = (l_ext, c_ref, float(np.sqrt(z / y).real))
    l_odd, c_odd, z_odd = values["odd"]
    l_even, c_even, z_even = values["even"]
    delay = (1 - share) * length * math.sqrt(l_odd * c_odd)
    lumped = {}
    for mode, (l_ext, c_ref, z_line) in values.items():
        inductance = l_ext * length - z_line * delay
        capacitance = c_ref * eps_high / eps_ref * length - delay / z_line
        if inductance <= 0 or capacitance <= 0:
            raise ValueError("lumped share too small for the line's dispersion")
        lumped[mode] = (inductance, capacitance)
    lumped_delay = math.sqrt(lumped["odd"][0] * (lumped["odd"][1] + c_odd * length * (1 - eps_high / eps_ref)))
    count = max(4, int(math.ceil(lumped_delay / SECTION_DELAY)))
    c_mutual = (lumped["odd"][1] - lumped["even"][1]) / 2
    if c_mutual < 0:
        raise ValueError("lumped coupling capacitance negative")
    return {
        "count": count,
        "l_self": (lumped["odd"][0] + lumped["even"][0]) / 2 / count,
        "l_mutual": (lumped["even"][0] - lumped["odd"][0]) / 2 / count,
        "skin_scale": length / count,
        "c_ground": lumped["even"][1] / count,
        "c_mutual": c_mutual / count,
        "debye_ground": c_even / eps_ref * length / count,
        "debye_mutual": (c_odd - c_even) / 2 / eps_ref * length / count,
        "delay": delay,
        "z_odd": z_odd,
        "z_even": z_even,
    }


def ladder_abcd(frequency, plan, skin, dielectric, mode="odd"):
    """Modal ABCD of one segment's lumped sections and T lines."""
    f = np.asarray(frequency, dtype=float)
    s = 2j * np.pi * f
    sign = -1.0 if mode == "odd" else 1.0
    z = s * (plan["l_self"] + sign * plan["l_mutual"]) + plan["skin_scale"] * skin_model(f, skin)
    debye = dielectric_model(f, dielectric) - dielectric["eps_high"]
    cap = plan["c_ground"] + (2 * plan["c_mutual"] if mode == "odd" else 0.0)
    rel = plan["debye_ground"] + (2 * plan["debye_mutual"] if mode == "odd" else 0.0)
    y = s * (cap + rel * debye)
    section = cascade(abcd_shunt(y / 2), abcd_series(z), abcd_shunt(y / 2))
    lumped = section
    for _ in range(plan["count"] - 1):
        lumped = cascade(lumped, section)
    z0 = plan["z_odd"] if mode == "odd" else plan["z_even"]
    theta = 2 * np.pi * f * plan["delay"]
    delay = np.array([[np.cos(theta), 1j * z0 * np.sin(theta)],
                      [1j * np.sin(theta) / z0, np.cos(theta)]])
    return cascade(lumped, delay)


def design(parameters=PARAMETERS, length=None):
    """Solve the length, fit the branches and trim the two segments."""
    check_parameters(parameters)
    if length is None:
        length = solve_length(parameters)
    skin = fit_skin(parameters)
    dielectric = fit_dielectric(parameters)
    near = parameters["connector_position"] * length
    model = {
        "length": length,
        "skin": skin,
        "dielectric": dielectric,
        "segments": [segment_plan(near, parameters, skin, dielectric),
                     segment_plan(length - near, parameters, skin, dielectric)],
        "parameters": parameters,
    }
    return trim_ladder(model)


def with_trim(model, trim):
    """Copy of the model with branch and delay multipliers exp(trim)."""
    cells = model["skin"]["cells"]
    branches = model["dielectric"]["branches"]
    count = len(cells)
    result = dict(model)
    result["skin"] = dict(model["skin"], cells=[
        (r * math.exp(k), l * math.exp(k)) for (r, l), k in zip(cells, trim[:count])])
    result["dielectric"] = dict(model["dielectric"], branches=[
        (w * math.exp(k), tau) for (w, tau), k in zip(branches, trim[count:-1])])
    result["segments"] = [dict(segment, delay=segment["delay"] * math.exp(trim[-1] * 1e-2))
                          for segment in model["segments"]]
    return result


def trim_ladder(model):
    """Trim branch values so that the ladder itself meets the line's Sdd21.

    The per-metre fits are good to 0.04 dB, but the lumped part carries all
    the loss in an eighth of the delay, so its image impedance and the
    sections' own dispersion add up to 0.25 dB at 16 GHz. A small, bounded
    change of each branch takes that out. The penalty keeps every branch near
    its per-metre value.
    """
    f = TRIM_HZ
    weight = np.where(f <= 16e9, 1.0, 0.3)
    target = sdd21(f, model["length"], model["parameters"])
    size = len(model["skin"]["cells"]) + len(model["dielectric"]["branches"]) + 1

    def residual(trim):
        ratio = np.log(design_sdd21(f, with_trim(model, trim)) / target)
        # dB of magnitude, tenths of a degree of phase, then the penalty
        return np.concatenate([8.686 * weight * ratio.real, 2.865 * weight * ratio.imag,
                               0.05 * trim[:-1]])

    bound = TRIM_RANGE * np.ones(size)
    solution = least_squares(residual, np.zeros(size), bounds=(-bound, bound),
                             max_nfev=TRIM_STEPS)
    result = with_trim(model, solution.x)
    result["trim"] = solution.x
    return result


def design_sdd21(frequency, model, mode="odd"):
    """Sdd21 (or Scc21) of the ladder design, by modal ABCD."""
    f = np.asarray(frequency, dtype=float)
    first, second = model["segments"]
    abcd = cascade(ladder_abcd(f, first, model["skin"], model["dielectric"], mode),
                   connector_abcd(f, model["parameters"], mode),
                   ladder_abcd(f, second, model["skin"], model["dielectric"], mode))
    return s21(abcd, REFERENCE_OHMS if mode == "odd" else REFERENCE_OHMS / 2)


# Netlist writer

def number(value):
    return f"{value:.6g}"


class Writer:
    """Collect netlist lines for the channel subcircuit."""

    def __init__(self):
        self.lines = []

    def add(self, *fields):
        self.lines.append(" ".join(str(field) for field in fields))

    def shunt(self, name, node_a, node_b, capacitance, debye, dielectric):
        """Plain capacitor plus its series R-C dielectric branches."""
        self.add(f"C{name}", node_a, node_b, number(capacitance))
        for index, (weight, tau) in enumerate(dielectric["branches"], 1):
            branch_cap = debye * weight
            middle = f"{name}d{index}"
            self.add(f"R{name}d{index}", node_a, middle, number(tau / branch_cap))
            self.add(f"C{name}d{index}", middle, node_b, number(branch_cap))


def write_segment(writer, tag, plan, skin, dielectric, start, end):
    """Lumped sections from start to the T lines, T lines to end."""
    count = plan["count"]
    scale = plan["skin_scale"]
    nodes = {line: [start[line]] + [f"{tag}{line}{k}" for k in range(1, count + 1)]
             for line in "pn"}
    writer.add(f"* segment {tag}, {count} lumped sections, T lines {plan['delay'] * 1e12:.1f} ps")
    for k in range(1, count + 1):
        for line in "pn":
            # Series: external plus internal inductance, then the skin cells.
            here = nodes[line][k - 1]
            name = f"{tag}{line}{k}"
            writer.add(f"L{name}", here, f"{name}x", number(plan["l_self"] + skin["l0"] * scale))
            writer.add(f"R{name}", f"{name}x", f"{name}c0", number(skin["r0"] * scale))
            cells = skin["cells"]
            for index, (r, l) in enumerate(cells, 1):
                after = nodes[line][k] if index == len(cells) else f"{name}c{index}"
                writer.add(f"R{name}c{index}", f"{name}c{index - 1}", after, number(r * scale))
                writer.add(f"L{name}c{index}", f"{name}c{index - 1}", after, number(l * scale))
        writer.add(f"K{tag}k{k}", f"L{tag}p{k}", f"L{tag}n{k}",
                   number(plan["l_mutual"] / (plan["l_self"] + skin["l0"] * scale)))
    for k in range(count + 1):
        # Half shunt at both ends, pi sections.
        share = 0.5 if k in (0, count) else 1.0
        for line in "pn":
            writer.shunt(f"{tag}{line}{k}", nodes[line][k], "gnd", share * plan["c_ground"],
                         share * plan["debye_ground"], dielectric)
        writer.shunt(f"{tag}m{k}", nodes["p"][k], nodes["n"][k], share * plan["c_mutual"],
                     share * plan["debye_mutual"], dielectric)
    # Coupled lossless pair: each line over ground at Zeven, line to line at Zx.
    z_odd, z_even = plan["z_odd"], plan["z_even"]
    z_cross = 2 * z_odd * z_even / (z_even - z_odd)
    delay = number(plan["delay"])
    last_p, last_n = nodes["p"][count], nodes["n"][count]
    writer.add(f"T{tag}p", last_p, "gnd", end["p"], "gnd", f"z0={number(z_even)}", f"td={delay}", "rel=10")
    writer.add(f"T{tag}n", last_n, "gnd", end["n"], "gnd", f"z0={number(z_even)}", f"td={delay}", "rel=10")
    writer.add(f"T{tag}x", last_p, last_n, end["p"], end["n"], f"z0={number(z_cross)}", f"td={delay}", "rel=10")


def write_connector(writer, parameters, near, far):
    p = parameters
    writer.add("* connector, via pads and pins")
    for side, nodes in (("a", near), ("b", far)):
        for line in "pn":
            writer.add(f"Ccon{side}{line}", nodes[line], "gnd", number(p["connector_c"]))
        writer.add(f"Ccon{side}m", nodes["p"], nodes["n"], number(p["connector_cm"]))
    for line in "pn":
        writer.add(f"Rcon{line}", near[line], f"con{line}", number(p["connector_r"]))
        writer.add(f"Lcon{line}", f"con{line}", far[line], number(p["connector_l"]))
    writer.add("Kcon", "Lconp", "Lconn", number(p["connector_k"]))


def netlist_text(model):
    """The channel subcircuit as text."""
    p = model["parameters"]
    length = model["length"]
    writer = Writer()
    writer.add("* Channel model, written by channel/fit.py, do not edit by hand")
    writer.add(f"* stripline {length * 1e3:.1f} mm, {p['z_odd'] * 2:.0f} ohm differential,"
               f" Dk {p['permittivity']}, Df {p['loss_tangent']}, connector at"
               f" {p['connector_position'] * length * 1e3:.1f} mm")
    writer.add(f"* Sdd21 {db(sdd21(TARGET_HZ, length, p)):.2f} dB at 8 GHz, pads not included")
    writer.add(".subckt channel inp inn outp outn gnd")
    first, second = model["segments"]
    near = {"p": "cap", "n": "can"}
    far = {"p": "cbp", "n": "cbn"}
    write_segment(writer, "a", first, model["skin"], model["dielectric"],
                  {"p": "inp", "n": "inn"}, near)
    write_connector(writer, p, near, far)
    write_segment(writer, "b", second, model["skin"], model["dielectric"],
                  far, {"p": "outp", "n": "outn"})
    writer.add(".ends channel")
    return "\n".join(writer.lines) + "\n"


# Netlist reader

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15}


def parse_value(text):
    """A SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def read_subcircuit(path_or_text, name):
    """Ports and elements of one subcircuit made of R, L, C, K and T."""
    text = str(path_or_text)
    if "\n" not in text:
        text = pathlib.Path(text).read_text()
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("continuation before any line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports = None
    elements = []
    closed = False
    for line in lines:
        fields = line.lower().split()
        if fields[0] == ".subckt":
            if fields[1:2] != [name]:
                continue
            ports = fields[2:]
            continue
        if ports is None or closed:
            continue
        if fields[0] == ".ends":
            closed = True
            continue
        kind = fields[0][0]
        if kind in "rlc":
            if len(fields) != 4:
                raise ValueError(f"bad element line: {line}")
            value = parse_value(fields[3])
            if value <= 0:
                raise ValueError(f"non-positive value: {line}")
            elements.append((kind, fields[0], fields[1], fields[2], value))
        elif kind == "k":
            if len(fields) != 4:
                raise ValueError(f"bad coupling line: {line}")
            value = parse_value(fields[3])
            if not 0 <= value < 1:
                raise ValueError(f"coupling out of range: {line}")
            elements.append((kind, fields[0], fields[1], fields[2], value))
        elif kind == "t":
            if len(fields) < 7:
                raise ValueError(f"bad line element: {line}")
            options = dict(field.split("=", 1) for field in fields[5:] if "=" in field)
            if "z0" not in options or "td" not in options:
                raise ValueError(f"line element needs z0 and td: {line}")
            elements.append((kind, fields[0], tuple(fields[1:5]),
                             parse_value(options["z0"]), parse_value(options["td"])))
        else:
            raise ValueError(f"element not allowed in the channel: {line}")
    if ports is None or not closed:
        raise ValueError(f"subcircuit {name} not found or not closed")
    if not elements:
        raise ValueError(f"subcircuit {name} is empty")
    return ports, elements


# Nodal solver

class Network:
    """Linear network of R, L, C, K, T elements, solved at one frequency."""

    def __init__(self, elements, ground=("0", "gnd")):
        self.ground = set(ground)
        self.index = {}
        inductors = {e[1]: e for e in elements if e[0] == "l"}
        self.elements = elements
        self.couplings = {}
        for element in elements:
            if element[0] == "k":
                _, name, first, second, value = element
                if first not in inductors or second not in inductors:
                    raise ValueError(f"coupling {name} names a missing inductor")
                self.couplings[first] = (second, value)
                self.couplings[second] = (first, value)
        for element in elements:
            nodes = element[2] if element[0] == "t" else element[2:4]
            if element[0] != "k":
                for node in nodes:
                    self.node(node)
        self.lines = [e for e in elements if e[0] == "t"]

    def node(self, name):
        if name in self.ground:
            return -1
        return self.index.setdefault(name, len(self.index))

    def solve(self, frequency, currents, conductances):
        """Node voltages for injected currents and added shunt conductances."""
        s = 2j * math.pi * frequency
        size = len(self.index) + 2 * len(self.lines)
        rows, cols, data = [], [], []

        def stamp(a, b, value):
            for i, j, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
                if i >= 0 and j >= 0:
                    rows.append(i)
                    cols.append(j)
                    data.append(sign * value)

        done = set()
        for element in self.elements:
            kind = element[0]
            if kind == "r":
                stamp(self.node(element[2]), self.node(element[3]), 1.0 / element[4])
            elif kind == "c":
                stamp(self.node(element[2]), self.node(element[3]), s * element[4])
            elif kind == "l" and element[1] not in self.couplings:
                stamp(self.node(element[2]), self.node(element[3]), 1.0 / (s * element[4]))
            elif kind == "l" and element[1] not in done:
                other_name, k = self.couplings[element[1]]
                other = next(e for e in self.elements if e[0] == "l" and e[1] == other_name)
                done.update((element[1], other_name))
                mutual = k * math.sqrt(element[4] * other[4])
                matrix = np.linalg.inv(s * np.array([[element[4], mutual], [mutual, other[4]]]))
                branches = [(self.node(element[2]), self.node(element[3])),
                            (self.node(other[2]), self.node(other[3]))]
                for i, (a, b) in enumerate(branches):
                    for j, (c, d) in enumerate(branches):
                        for row, row_sign in ((a, 1), (b, -1)):
                            for col, col_sign in ((c, 1), (d, -1)):
                                if row >= 0 and col >= 0:
                                    rows.append(row)
                                    cols.append(col)
                                    data.append(row_sign * col_sign * matrix[i, j])
        base = len(self.index)
        for position, (_, _, nodes, z0, delay) in enumerate(self.lines):
            a, b, c, d = (self.node(n) for n in nodes)
            first, second = base + 2 * position, base + 2 * position + 1
            cos, sin = math.cos(2 * math.pi * frequency * delay), math.sin(2 * math.pi * frequency * delay)
            entries = []
            # Port currents I1, I2 as unknowns, into the + terminals.
            entries += [(a, first, 1), (b, first, -1), (c, second, 1), (d, second, -1)]
            # Row first: V1 - cos V2 + j Z0 sin I2 = 0
            entries += [(first, a, 1), (first, b, -1), (first, c, -cos), (first, d, cos),
                        (first, second, 1j * z0 * sin)]
            # Row second: j sin / Z0 V2 - cos I2 - I1 = 0
            entries += [(second, c, 1j * sin / z0), (second, d, -1j * sin / z0),
                        (second, second, -cos), (second, first, -1.0)]
            for row, col, value in entries:
                if row >= 0 and col >= 0:
                    rows.append(row)
                    cols.append(col)
                    data.append(value)
        for name, value in conductances.items():
            index = self.node(name)
            rows.append(index)
            cols.append(index)
            data.append(value)
        matrix = scipy.sparse.csc_matrix((data, (rows, cols)), shape=(size, size), dtype=complex)
        vector = np.zeros(size, dtype=complex)
        for name, value in currents.items():
            vector[self.node(name)] += value
        solution = scipy.sparse.linalg.spsolve(matrix, vector)
        return {name: solution[i] for name, i in self.index.items()}


def netlist_sdd21(frequency, elements, ports=("inp", "inn", "outp", "outn"), drive=(1.0, -1.0)):
    """Output differential gain of a channel subcircuit between 50 ohm ports.

    drive sets the source on inp and inn; (1, -1) gives Sdd21.
    """
    network = Network(elements)
    inp, inn, outp, outn = ports
    load = 1.0 / REFERENCE_OHMS
    values = []
    for f in np.atleast_1d(frequency):
        # Norton form of a 1 V per unit source behind 50 ohm on each input.
        voltages = network.solve(float(f), {inp: drive[0] * load, inn: drive[1] * load},
                                 {inp: load, inn: load, outp: load, outn: load})
        source = drive[0] - drive[1]
        values.append(2 * (voltages[outp] - voltages[outn]) / source)
    return np.array(values)


def load_channel(path=NETLIST_PATH):
    """Elements of the channel subcircuit, checked for its ports."""
    ports, elements = read_subcircuit(path, "channel")
    if ports != ["inp", "inn", "outp", "outn", "gnd"]:
        raise ValueError(f"channel ports are {ports}")
    return elements


# Report

def summary(model):
    p = model["parameters"]
    length = model["length"]
    eps_high = model["dielectric"]["eps_high"]
    z, y = modal_rlgc(np.array([1e9]), p)
    delay = length * float(np.sqrt(z * y).imag[0]) / (2 * math.pi * 1e9)
    dc = float(db(sdd21(1.0, length, p)))
    # Add the 180 fF pads at both ends for the lane's view.
    pad = abcd_shunt(np.array([2j * np.pi * TARGET_HZ * PAD_FARAD]))
    with_pads = float(db(s21(cascade(pad, channel_abcd(np.array([TARGET_HZ]), length, p), pad)))[0])
    rows = [
        ("length_mm", length * 1e3),
        ("sdd21_8ghz_db", float(db(sdd21(TARGET_HZ, length, p)))),
        ("ladder_8ghz_db", float(db(design_sdd21(TARGET_HZ, model)))),
        ("sdd21_8ghz_pads_db", with_pads),
        ("dc_loss_db", dc),
        ("delay_1ghz_ps", delay * 1e12),
        ("r_dc_ohm", 2 * p["r_dc"] * length),
        ("eps_high", eps_high),
        ("sections", sum(segment["count"] for segment in model["segments"])),
    ]
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=str(NETLIST_PATH), help="netlist to write")
    args = parser.parse_args(argv)
    print("fit: solving the trace length", flush=True)
    model = design(PARAMETERS)
    print("fit: writing the ladder", flush=True)
    text = netlist_text(model)
    pathlib.Path(args.out).write_text(text)
    for name, value in summary(model):
        print(f"{name} = {value:.4g}")
    print(f"fit: wrote {args.out}, {len(text.splitlines())} lines", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
