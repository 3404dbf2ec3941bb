"""Device-limit measures of the oppoint and powerseq benches."""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import limits  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

# A follower drives a clock line that feeds a latch tail pair; a resistor-biased
# source and its pull-down hold the rest. xlatch.ck is held only by a junction.
NETLIST = """\
* test cell
.subckt stage in ck out ib vcc gnd
xq_follow vcc in ck gnd npn13G2 Nx=1   $ follower onto the clock line
xq_clock out ck tail gnd npn13G2
+ Nx=2                                  ; continued line
xq_tail tail ib tail_e gnd npn13G2 Nx=1
xr_tail tail_e gnd gnd rppd w=1u l=1u
xr_load vcc out gnd rppd w=1u l=0.73u
xm_switch out ib gnd gnd sg13_lv_nmos w=1u l=0.13u
.ends stage
vsupply vcc 0 2.5
rbias vcc ib 10k
rin vcc in 100
xa in ck_a out_a ib vcc 0 stage
xb in ck_b out_b ib vcc 0 stage
"""


def devices():
    subckts, top = limits.parse_netlist(NETLIST)
    return limits.flatten(subckts, top)


def vectors(nodes, currents=None):
    """Raw-style vectors from node voltages and collector currents by device path."""
    table = {f"v({name})": np.atleast_1d(value) for name, value in nodes.items()}
    for path, value in (currents or {}).items():
        table[f"@q.{path}.qnpn13g2[ic]"] = np.atleast_1d(value)
    return table


def test_flatten_reads_every_device_with_its_nodes():
    print("flatten two instances of a stage")
    found = devices()
    npn = limits.npn_devices(found)
    assert len(npn) == 6
    assert ("xa.xq_clock", "out_a", "ck_a", "xa.tail") in npn
    assert ("xb.xq_tail", "xb.tail", "ib", "xb.tail_e") in npn
    lv = limits.lv_devices(found)
    assert lv == [("xa.xm_switch", "out_a", "ib", "0", "0"), ("xb.xm_switch", "out_b", "ib", "0", "0")]


def test_port_count_mismatch_fails():
    print("an instance with a missing node")
    subckts, top = limits.parse_netlist(NETLIST + "xc in ck_c out_c ib vcc stage\n")
    with pytest.raises(limits.LimitsError, match="ports"):
        limits.flatten(subckts, top)


def test_floating_bases_are_those_with_no_resistive_path():
    print("clock lines on follower emitters float, resistor-held bases do not")
    found = devices()
    bases = {device[2] for device in limits.npn_devices(found)}
    assert limits.floating_nodes(found, bases) == {"ck_a", "ck_b"}


def operating_point(vce_clock_a, vce_clock_b, vce_tail_a=1.0):
    """Vectors of both stages with chosen Vce on the clock and tail devices."""
    nodes = {"vcc": 2.5, "in": 2.4, "ib": 0.9, "ck_a": 1.6, "ck_b": 1.6,
             "out_a": 1.0 + vce_clock_a, "out_b": 1.0 + vce_clock_b,
             "xa.tail": 1.0, "xb.tail": 1.0, "xa.tail_e": 1.0 - vce_tail_a, "xb.tail_e": 0.2}
    # xb's clock device is off, so its low Vce is no headroom.
    currents = {"xa.xq_follow": 1e-3, "xb.xq_follow": 1e-3, "xa.xq_clock": 1e-3,
                "xb.xq_clock": 1e-9, "xa.xq_tail": 1e-3, "xb.xq_tail": 1e-3}
    return vectors(nodes, currents)


def test_headroom_picks_the_smallest_biased_vce_in_both_orders():
    print("headroom from a known Vce table")
    npn = limits.npn_devices(devices())
    # xb's clock device sits lower but carries no bias current, so xa's clock device counts.
    table = operating_point(0.45, 0.1)
    for order in (npn, npn[::-1]):
        value, device = limits.headroom(table, order)
        assert value == pytest.approx(0.15)
        assert device == "xa.xq_clock"
    table = operating_point(0.9, 0.1, vce_tail_a=0.62)
    value, device = limits.headroom(table, npn[::-1])
    assert value == pytest.approx(0.32)
    assert device == "xa.xq_tail"


def test_headroom_leaves_out_saturated_grounded_switches():
    print("a saturated shunt to ground is no bias stack")
    text = NETLIST + "xshunt held driven 0 0 npn13G2 Nx=1\nrheld vcc held 40k\nrdrive vcc driven 40k\n"
    subckts, top = limits.parse_netlist(text)
    npn = limits.npn_devices(limits.flatten(subckts, top))
    table = operating_point(0.9, 0.9)
    table.update(vectors({"held": 0.05, "driven": 0.8}, {"xshunt": 5e-5}))
    value, device = limits.headroom(table, npn)
    assert device == "xb.xq_tail"
    assert value == pytest.approx(0.5)
    # Not driven into saturation, the same device counts.
    table.update(vectors({"held": 0.2, "driven": 0.45}))
    assert limits.headroom(table, npn) == (pytest.approx(-0.1), "xshunt")


def test_floating_vce_counts_bases_while_nothing_holds_them():
    print("floating-base Vce from a known table over three points")
    found = devices()
    npn = limits.npn_devices(found)
    candidates = limits.floating_nodes(found, {device[2] for device in npn})
    table = operating_point(0.7, 1.3, vce_tail_a=1.9)
    table = {name: np.repeat(value, 3) for name, value in table.items()}
    # The followers hold ck_a at the last two points and ck_b at the first only;
    # at the first point xa's tail node has floated up, so its clock device is off.
    table["v(xa.tail)"] = np.array([2.0, 1.0, 1.0])
    table["v(ck_a)"] = np.array([2.2, 1.7, 1.7])
    table["v(ck_b)"] = np.array([1.7, 2.2, 2.2])
    table["v(out_a)"] = np.array([1.9, 2.3, 2.3])
    table["v(out_b)"] = np.array([2.4, 2.2, 2.1])
    table["@q.xa.xq_follow.qnpn13g2[ic]"] = np.array([1e-9, 1e-3, 1e-3])
    table["@q.xb.xq_follow.qnpn13g2[ic]"] = np.array([1e-3, 1e-9, 1e-9])
    table["@q.xa.xq_clock.qnpn13g2[ic]"] = np.array([1e-9, 1e-3, 1e-3])
    held = limits.held_mask(found, table, candidates)
    assert list(held["ck_a"]) == [False, True, True]
    assert list(held["ck_b"]) == [True, False, False]
    for order in (npn, npn[::-1]):
        value, device = limits.floating_vce(table, order, held)
        assert value == pytest.approx(1.2)
        assert device == "xb.xq_clock"
    # With every base held, nothing counts, not even the tail at 1.9 V.
    everything = {node: np.ones(3, dtype=bool) for node in candidates}
    assert limits.floating_vce(table, npn, everything) == (0.0, None)
    del table["v(ck_b)"]
    with pytest.raises(limits.LimitsError, match="ck_b"):
        limits.held_mask(found, table, candidates)


def test_floating_vce_at_one_operating_point():
    print("floating-base Vce from a single operating point, as the oppoint bench reads it")
    found = devices()
    npn = limits.npn_devices(found)
    candidates = limits.floating_nodes(found, {device[2] for device in npn})
    # xb's follower is off, so ck_b floats; xa's follower holds ck_a.
    table = operating_point(0.7, 1.1)
    table["@q.xb.xq_follow.qnpn13g2[ic]"] = np.array([1e-9])
    held = limits.held_mask(found, table, candidates)
    assert held["ck_a"].tolist() == [True] and held["ck_b"].tolist() == [False]
    for order in (npn, npn[::-1]):
        assert limits.floating_vce(table, order, held) == (pytest.approx(1.1), "xb.xq_clock")
    # With the other follower off instead, xa's clock device counts.
    table["@q.xb.xq_follow.qnpn13g2[ic]"] = np.array([1e-3])
    table["@q.xa.xq_follow.qnpn13g2[ic]"] = np.array([1e-9])
    held = limits.held_mask(found, table, candidates)
    assert limits.floating_vce(table, npn[::-1], held) == (pytest.approx(0.7), "xa.xq_clock")

def test_reverse_vbe_picks_the_largest_in_both_orders():
    print("reverse Vbe over time")
    npn = limits.npn_devices(devices())
    table = operating_point(0.5, 0.5)
    # Over two time points the clock line of xb dips 0.8 V under its emitter once.
    table = {name: np.repeat(value, 2) if value.size == 1 else value for name, value in table.items()}
    table["v(ck_b)"] = np.array([1.6, 0.2])
    table["v(xb.tail)"] = np.array([1.0, 1.0])
    for order in (npn, npn[::-1]):
        value, device = limits.reverse_vbe(table, order)
        assert value == pytest.approx(0.8)
        assert device == "xb.xq_clock"


def test_lv_stress_takes_every_terminal_pair():
    print("sg13_lv stress from drain to gate")
    lv = limits.lv_devices(devices())
    table = vectors({"out_a": 1.5, "out_b": 2.1, "ib": 0.9})
    for order in (lv, lv[::-1]):
        value, device = limits.lv_stress(table, order)
        assert value == pytest.approx(2.1)
        assert device == "xb.xm_switch"
    # Gate against drain, which is larger than either against ground.
    table = vectors({"out_a": -0.3, "out_b": 0.2, "ib": 1.2})
    value, device = limits.lv_stress(table, lv)
    assert value == pytest.approx(1.5)
    assert device == "xa.xm_switch"


def test_missing_node_fails():
    print("a node missing from the output")
    npn = limits.npn_devices(devices())
    table = operating_point(0.45, 0.1)
    del table["v(xb.tail_e)"]
    with pytest.raises(limits.LimitsError, match="xb.tail_e"):
        limits.headroom(table, npn)
    with pytest.raises(limits.LimitsError, match="xb.tail_e"):
        limits.reverse_vbe(table, npn)


def test_missing_current_fails():
    print("a collector current missing from the output")
    npn = limits.npn_devices(devices())
    table = operating_point(0.45, 0.1)
    del table["@q.xa.xq_tail.qnpn13g2[ic]"]
    with pytest.raises(limits.LimitsError, match="xa.xq_tail"):
        limits.headroom(table, npn)


@pytest.fixture(scope="module")
def raw_files(tmp_path_factory):
    """Write the divider's raw files with ngspice, since no waveform file is committed."""
    folder = tmp_path_factory.mktemp("raw")
    shutil.copy(CASES / "raw_divider.cir", folder)
    result = subprocess.run(["ngspice", "-b", "raw_divider.cir"], cwd=folder,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def test_read_raw_binary_and_ascii(raw_files):
    print("ngspice raw files of a 3:1 divider")
    op = limits.read_raw(raw_files / "raw_divider_op.raw")
    assert op["v(in)"][0] == pytest.approx(1.0)
    assert op["v(x1.m)"][0] == pytest.approx(0.25)
    tran = limits.read_raw(raw_files / "raw_divider_tran.raw")
    assert tran["time"][-1] == pytest.approx(1e-9)
    assert np.allclose(tran["v(x1.m)"], tran["v(in)"] / 4)
    assert tran["v(in)"][-1] == pytest.approx(2.0)


def test_read_raw_refuses_truncated_and_missing(tmp_path, raw_files):
    print("a truncated raw file and a missing one")
    data = (raw_files / "raw_divider_op.raw").read_bytes()
    (tmp_path / "short.raw").write_bytes(data[:-12])
    with pytest.raises(limits.LimitsError, match="values"):
        limits.read_raw(tmp_path / "short.raw")
    with pytest.raises(limits.LimitsError, match="missing"):
        limits.read_raw(tmp_path / "absent.raw")
    text = (raw_files / "raw_divider_tran.raw").read_text()
    (tmp_path / "garbled.raw").write_text(text.replace("2.000000000000000e+00", "2.0x0"))
    with pytest.raises(limits.LimitsError):
        limits.read_raw(tmp_path / "garbled.raw")

