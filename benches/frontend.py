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


# Nets between the equaliser's cells and the slicer buffers, whose routes rx_afe estimates
EQUALISER_NETS = ("yp", "yn", "tapp", "tapn", "s0p", "s0n", "s1p", "s1n")
WIRE_LINE = re.compile(r"^(Cw_\w+)\s+(\w+)\s+gnd\s+(\d+(?:\.\d+)?f)\s*(\$.*)?$")


def wire_loads(text):
    """[(name, net, value)] of the Cw_ lines of the front end; a line that can't be read fails."""
    loads = []
    for line in text.splitlines():
        if not line.lower().startswith("cw_"):
            continue
        match = WIRE_LINE.match(line.strip())
        if not match:
            raise BenchError(f"the front end's wire load line is garbled: {line.strip()}")
        loads.append(match.group(1, 2, 3))
    return loads


def front_end_wire_loads(nets=EQUALISER_NETS, text=None):
    """Every wire-load estimate of the front end on the named nets, a line each.

    A route between cells has one estimate, in rx_afe, and a net may carry several routes
    (the summer's run to the slicer buffers and its run back to the taps). Every named net
    must carry at least one.
    """
    if text is None:
        text = (ROOT / "afe" / "rx_afe.spice").read_text()
    loads = [(name, net, value) for name, net, value in wire_loads(text) if net in nets]
    bare = [net for net in nets if net not in {net for _, net, _ in loads}]
    if bare:
        raise BenchError(f"the front end has no wire load on {', '.join(bare)}")
    return "\n".join(f"{name} {net} 0 {value}" for name, net, value in loads)
