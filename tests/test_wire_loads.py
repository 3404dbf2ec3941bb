"""Wire loads between cells."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import frontend, iir  # noqa: E402
from benches.runner import BenchError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "wire_loads.spice"
CASE_NETS = ("yp", "yn", "tapp", "tapn", "s0p", "s0n")

# Cell ports whose routes rx_afe estimates (design review R33)
ROUTED_PORTS = {"iir_delay": ("outp", "outn"), "sbuf": ("outp", "outn"),
                "clk_buf": ("ck0p", "ck0n", "ck1p", "ck1n", "ck2p", "ck2n", "ck3p", "ck3n")}


def capacitance(lines, net):
    """Sum of the capacitors on one net in a bench's wire-load lines, in fF."""
    total = 0.0
    for line in lines.splitlines():
        name, node, ground, value = line.split()
        assert ground == "0" and value.endswith("f"), line
        if node == net:
            total += float(value[:-1])
    return total


def subckt_body(text, cell):
    found = re.search(rf"^\.subckt {cell}\b.*?^\.ends", text, re.M | re.S | re.I)
    assert found, cell
    return found.group(0)


def test_every_route_of_a_net_is_read_once():
    print("the reader gives both routes on the summer, once each, on the bench's ground")
    lines = frontend.front_end_wire_loads(CASE_NETS, CASE.read_text())
    assert len(lines.splitlines()) == 8
    assert capacitance(lines, "yp") == pytest.approx(30.0)
    assert capacitance(lines, "yn") == pytest.approx(30.0)
    assert capacitance(lines, "tapp") == pytest.approx(8.0)
    assert capacitance(lines, "s0n") == pytest.approx(30.0)
    assert "Cw_y_feedback_p yp 0 10f" in lines.splitlines()


def test_only_the_named_nets_are_read():
    print("a bench that names the slicer row alone gets no summer route")
    lines = frontend.front_end_wire_loads(("s0p", "s0n"), CASE.read_text())
    assert lines.splitlines() == ["Cw_s0p s0p 0 30f", "Cw_s0n s0n 0 30f"]


@pytest.mark.parametrize("case", ["missing", "garbled", "unit", "empty"])
def test_the_reader_refuses_a_missing_or_garbled_estimate(case):
    print(f"a {case} wire load fails the bench")
    text = CASE.read_text()
    if case == "missing":
        text = "\n".join(line for line in text.splitlines() if " tapn " not in line)
    elif case == "garbled":
        text = text.replace("Cw_tap_p tapp gnd 8f", "Cw_tap_p tapp gnd 8x", 1)
    elif case == "unit":
        text = text.replace("Cw_tap_p tapp gnd 8f", "Cw_tap_p tapp gnd 8p", 1)
    else:
        text = ""
    with pytest.raises(BenchError):
        frontend.front_end_wire_loads(CASE_NETS, text)


def test_the_iir_frame_holds_each_route_of_the_front_end_once(tmp_path):
    print("the iir bench's deck holds rx_afe's estimates on the summer, tap node and rows")
    header = tmp_path / "header.spice"
    header.write_text(".param vddl=1.2\n")
    deck = iir.deck_text("test", header, [], ["echo"], 1.2)
    expected = frontend.front_end_wire_loads()
    wires = "\n".join(line for line in deck.splitlines() if line.startswith("Cw_"))
    assert wires == expected
    for net in frontend.EQUALISER_NETS:
        assert capacitance(wires, net) > 0, net
    assert "$" not in deck.replace("$level", "")


@pytest.mark.parametrize("cell", sorted(ROUTED_PORTS))
def test_no_cell_counts_a_route_that_the_front_end_estimates(cell):
    print(f"{cell} holds no wire load on the ports whose routes rx_afe estimates")
    body = subckt_body((ROOT / "circuits" / f"{cell}.spice").read_text(), cell)
    for line in body.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("c"):
            assert not set(words[1:3]) & set(ROUTED_PORTS[cell]), line
    afe = frontend.wire_loads((ROOT / "afe" / "rx_afe.spice").read_text())
    instances = frontend.afe_instances(frontend.subckt_ports(
        "".join((ROOT / "circuits" / f"{name}.spice").read_text()
                for name in ("iir_delay", "sbuf", "clk_buf"))))
    estimated = {net for _, net, _ in afe}
    for name, (instance_cell, nets) in instances.items():
        if instance_cell == cell:
            for port in ROUTED_PORTS[cell]:
                assert nets[port] in estimated, (name, port)


def test_the_slicer_stand_in_adds_no_row_wire():
    print("the slicer input stand-in leaves the row's wire to rx_afe's estimate")
    body = subckt_body((ROOT / "benches" / "lane" / "loads.spice").read_text(), "slicer_input")
    assert not [line for line in body.splitlines() if line.lower().startswith("c")]
