# ----------------------------------------------------------------------------
# test_ratings.py: every MOS device's terminal pair voltages
# ----------------------------------------------------------------------------
"""The netlist reader and the worst |Vgs|, |Vgd|, |Vds| on a small block with known waveforms."""

from pathlib import Path

import numpy as np
import pytest

from hurvo.ratings import (Mos, RatingsError, device_nodes, highest_devices, mos_devices, read_subckts,
                           worst_pairs)

CASE = Path(__file__).parent / "cases" / "ratings_core.spice"
PORTS = {"P": "lop", "N": "lon", "G": "g", "VDD": "vdd", "VSS": "0"}

# 2.5 GHz on a 1 ps grid: the sine's peak (100 ps) and trough (300 ps) are samples
T = np.arange(0, 1001) * 1e-12
S = np.sin(2 * np.pi * 2.5e9 * T)
NODES = {"lop": 1.0 + 0.5 * S, "lon": 1.0 - 0.3 * S, "g": np.full(T.size, 0.1),
         "x.nb": np.full(T.size, 0.2), "vdd": np.full(T.size, 1.2)}


def devices():
    return mos_devices(CASE.read_text(), "blk", PORTS, "x")


def test_flattens_the_block_with_its_nodes():
    mos = devices()
    assert mos == [Mos("x.xl1.xm1", "sg13_lv_nmos", "lop", "g", "x.nb", "0"),
                   Mos("x.xmp", "sg13_lv_pmos", "lon", "g", "vdd", "vdd"),
                   Mos("x.xmt", "sg13_lv_nmos", "x.nb", "g", "0", "0")]
    assert device_nodes(mos) == ["lop", "g", "x.nb", "lon", "vdd"]


def test_worst_pairs_known_answer():
    # xm1: Vgd = 0.1 - (1.0 + 0.5) = -1.4 V at 100 ps, Vds = 1.5 - 0.2 = 1.3 V; xmp: Vgs = 0.1 - 1.2
    # = -1.1 V (its Vgd reaches only 0.1 - 1.3 = -1.2 V); xmt: 0.1 and 0.2 V
    w = worst_pairs(devices(), NODES)
    assert w["vgd"].volts == pytest.approx(1.4, abs=1e-9)
    assert w["vgd"].device == "x.xl1.xm1" and w["vgd"].index == 100
    assert w["vds"].volts == pytest.approx(1.3, abs=1e-9)
    assert w["vds"].device == "x.xl1.xm1"
    assert w["vgs"].volts == pytest.approx(1.1, abs=1e-9)
    assert w["vgs"].device == "x.xmp"


def test_worst_pairs_in_both_orders():
    mos = devices()
    for order in (mos, mos[::-1]):
        w = worst_pairs(order, NODES)
        assert (w["vgd"].device, w["vds"].device, w["vgs"].device) == ("x.xl1.xm1", "x.xl1.xm1", "x.xmp")
    # the larger swing on the other side moves the worst Vgd to the PMOS, in both orders
    swapped = dict(NODES, lop=1.0 + 0.3 * S, lon=1.0 - 0.5 * S)
    for order in (mos, mos[::-1]):
        w = worst_pairs(order, swapped)
        assert w["vgd"].device == "x.xmp" and w["vgd"].index == 300
        assert w["vgd"].volts == pytest.approx(1.4, abs=1e-9)


def test_missing_node_fails():
    nodes = dict(NODES)
    del nodes["x.nb"]
    with pytest.raises(RatingsError, match="x.nb"):
        worst_pairs(devices(), nodes)


@pytest.mark.parametrize("bad", [np.full(T.size, np.nan), np.ones(10), np.array([])])
def test_garbled_waveform_fails(bad):
    with pytest.raises(RatingsError):
        worst_pairs(devices(), dict(NODES, lon=bad))


def test_no_devices_fail():
    with pytest.raises(RatingsError):
        worst_pairs([], NODES)


GOOD = CASE.read_text()


@pytest.mark.parametrize("text, what", [
    (GOOD.replace(".ends blk", ""), "no .ends"),
    (GOOD.replace("XM1 a b c vss sg13_lv_nmos", "XM1 a b c sg13_lv_nmos"), "nodes, not 4"),
    (GOOD.replace("xl1 P G nb VSS leaf", "xl1 P G nb VSS leaf2"), "not in the netlist"),
    (GOOD.replace("xl1 P G nb VSS leaf", "xl1 P G nb leaf"), "ports"),
    (GOOD.replace(".subckt blk", "* .subckt blk"), ".ends with no .subckt"),
    ("", "no .subckt blk"),
])
def test_garbled_netlist_fails(text, what):
    with pytest.raises(RatingsError, match=what):
        mos_devices(text, "blk", PORTS, "x")


def test_unmapped_port_fails():
    with pytest.raises(RatingsError, match="vdd"):
        mos_devices(GOOD, "blk", {k: v for k, v in PORTS.items() if k != "VDD"}, "x")


def test_block_without_mos_fails():
    text = ".subckt r a b\nXR a b a rppd w=1u l=1u\n.ends\n"
    assert "r" in read_subckts(text)
    with pytest.raises(RatingsError, match="no MOS"):
        mos_devices(text, "r", {"a": "a", "b": "b"}, "x")


def test_highest_devices_in_both_orders():
    # largest pair of each device: xm1 |Vgd| 1.4 V, xmp |Vgd| 1.2 V, xmt |Vds| 0.2 V
    mos = devices()
    for order in (mos, mos[::-1]):
        top = highest_devices(order, NODES, 2)
        assert [(m.path, w.pair) for m, w in top] == [("x.xl1.xm1", "vgd"), ("x.xmp", "vgd")]
        assert [w.volts for _, w in top] == pytest.approx([1.4, 1.2], abs=1e-9)
    assert [m.path for m, _ in highest_devices(mos, NODES, 5)] == ["x.xl1.xm1", "x.xmp", "x.xmt"]
