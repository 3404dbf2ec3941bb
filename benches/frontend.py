"""Front-end blocks wired as rx_afe wires them."""

import re

from benches.runner import ROOT, BenchError


def subckt_ports(text):
    """Return {cell: [ports]} of the .subckt lines of a netlist, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    ports = {}
    for line in joined.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1].lower()] = [word.lower() for word in words[2:] if "=" not in word]
    return ports


def instance(name, cell, nets, ports):
    """One subcircuit instance with its nets given by port name."""
    if cell not in ports:
        raise BenchError(f"the netlist has no subckt {cell}")
    unknown = [port for port in ports[cell] if port not in nets]
    if unknown:
        raise BenchError(f"bench does not know port {', '.join(unknown)} of {cell}")
    words = [name] + [nets[port] for port in ports[cell]] + [cell]
    lines, line = [], words[0]
    for word in words[1:]:
        if len(line) + len(word) > 100:
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line)
    return "\n".join(lines)


def afe_instances(ports):
    """{instance: (cell, {port: net})} of the leaf blocks in the front end's own netlist.

    The benches wire each block as the front end does, bias lines included, so a line
    that the front end moves is followed here.
    """
    text = re.sub(r"\n\+", " ", (ROOT / "afe" / "rx_afe.spice").read_text())
    instances = {}
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if len(words) < 3 or not words[0].lower().startswith("x"):
            continue
        cell = words[-1].lower()
        if cell not in ports:
            continue
        nets = [word.lower() for word in words[1:-1]]
        if len(nets) != len(ports[cell]):
            raise BenchError(f"the front end's {words[0]} has {len(nets)} nets for the "
                             f"{len(ports[cell])} ports of {cell}")
        instances[words[0].lower()] = (cell, dict(zip(ports[cell], nets)))
    return instances


def afe_instance(name, instances, ports, overrides=None):
    """One block wired as in the front end, the bench's ground and enable, and overrides."""
    if name not in instances:
        raise BenchError(f"the front end has no instance {name}")
    cell, nets = instances[name]
    renamed = {"gnd": "0", "en": "vddl"}
    nets = {port: renamed.get(net, net) for port, net in nets.items()}
    nets.update(overrides or {})
    return instance(name, cell, nets, ports)


def front_end_wire_loads(nets=("yp", "yn", "s0p", "s0n", "s1p", "s1n")):
    """Wire-load estimates on the named nets, as the front end holds them."""
    text = (ROOT / "afe" / "rx_afe.spice").read_text()
    lines = []
    for match in re.finditer(r"^(Cw_\w+)\s+(\w+)\s+gnd\s+(\S+)", text, re.M):
        if match.group(2) in nets:
            lines.append(f"{match.group(1)} {match.group(2)} 0 {match.group(3)}")
    if len(lines) != len(nets):
        raise BenchError(f"the front end's wire loads on {', '.join(nets)} were not found")
    return "\n".join(lines)
