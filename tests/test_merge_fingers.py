# ----------------------------------------------------------------------------
# test_merge_fingers.py: fingers merged, devices named after the schematic
# ----------------------------------------------------------------------------
"""layout/merge_fingers.py on a small extraction and its schematic reference."""

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
mf = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mf)

REFERENCE = """\
.subckt leaf A B VSS
XM1 A B VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XR1 B n1 VSS rppd w=0.5e-6 l=20e-6 m=1 b=0
XR2 n1 VSS VSS rppd w=0.5e-6 l=20e-6 m=1 b=0
.ends
.subckt top P Q VSS
xa P Q VSS leaf
.ends
"""

EXTRACTED = [
    ".subckt top P Q VSS",
    "X0 p q VSS VSS sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=0.13u",
    "X1 VSS q p VSS sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=0.13u",
    "X2 q net_1_2 VSS rppd l=10u w=0.5u",
    "X3 net_1_2 xa_n1 VSS rppd l=10u w=0.5u",
    "X4 VDD VSS VDD VSS sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=0.13u",
    ".ends",
]


def test_fingers_merge_into_one_device():
    out = mf.merge(EXTRACTED)
    mos = [ln for ln in out if "sg13_lv_nmos" in ln]
    assert len(mos) == 2
    # the single finger repeated (m), never one instance of N fingers (ng), which the kit's model
    # reads with 1/N of the fingers' outer fringe capacitance
    assert "w=2e-06" in mos[0] and "ng=1" in mos[0].split() and "m=2" in mos[0].split()
    assert "ng=2" not in mos[0]


def test_finger_junctions_are_one_fingers_mean_in_either_order():
    lines = ["X0 p g VSS VSS sg13_lv_nmos ad=1p pd=1u as=3p ps=5u w=2u l=0.13u",
             "X1 VSS g p VSS sg13_lv_nmos ad=6p pd=9u as=4p ps=7u w=2u l=0.13u",
             "X2 p g VSS VSS sg13_lv_nmos ad=1p pd=1u as=3p ps=5u w=3u l=0.13u"]
    mos = mf.merge(lines)
    assert len(mos) == 2, "another width is another device"
    words = mos[0].split()
    p = dict(kv.split("=") for kv in words[6:])
    # on p's side: X0's drain (1p, 1u) and X1's source (4p, 7u); on VSS's: 3p, 5u and 6p, 9u
    mean = {"p": (2.5e-12, 4e-6), "VSS": (4.5e-12, 7e-6)}
    first, second = words[1], words[3]
    assert {first, second} == {"p", "VSS"}
    for (a, per), net in (("ad", "pd"), first), (("as", "ps"), second):
        assert abs(float(p[a]) - mean[net][0]) < 1e-15 and abs(float(p[per]) - mean[net][1]) < 1e-12, (net, p)
    assert p["m"] == "2" and p["ng"] == "1" and abs(float(p["w"]) - 2e-6) < 1e-12


def test_shared_drain_source_keeps_its_junctions_and_dummies_go():
    lines = ["X0 VT g VT VSS sg13_lv_nmos ad=3p pd=8u as=0 ps=0 w=4u l=1u",
             "X1 VT g VT VSS sg13_lv_nmos ad=1p pd=4u as=0 ps=0 w=4u l=1u",
             "X2 VSS VSS VSS VSS sg13_lv_nmos ad=1p pd=4u as=0 ps=0 w=2u l=1u",
             "X3 t t t t sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=4u l=0.2u"]
    mos = mf.merge(lines)
    assert len(mos) == 1, "a device with all four terminals on one net is left out"
    p = dict(kv.split("=") for kv in mos[0].split()[6:])
    # as = 0 would make the kit's model compute areas of its own: the 4p and 12u of the two fingers,
    # 2p and 6u a finger, split evenly between the two sides of the one net
    for k, v in (("ad", 1e-12), ("as", 1e-12), ("pd", 3e-6), ("ps", 3e-6)):
        assert abs(float(p[k]) - v) < 1e-3 * v, (k, p[k])


def test_devices_named_after_the_schematic(tmp_path):
    ref = tmp_path / "ref.spice"
    ref.write_text(REFERENCE)
    out, left = mf.name_devices(mf.merge(EXTRACTED), mf.reference_devices(ref, top="top"))
    names = [ln.split()[0] for ln in out if ln.startswith("x")]
    assert names[0].startswith("xa_xm1_")
    # a resistor segment between two unnamed nets takes the block of its neighbour
    assert any(n.startswith("xa_xr") for n in names[1:3])
    assert sum(n.startswith("xa_xr") for n in names) == 2
    # the dummy on the rails matches nothing
    assert names[-1].startswith("xlayout_") and left == 1


def test_resistor_segments_in_series_become_one():
    lines = [".subckt top P Q VSS",
             "X5 p net_1 VSS rppd l=10u w=0.5u",
             "X6 net_1 net_2 VSS rppd l=10u w=0.5u",
             "X7 net_2 q VSS rppd l=5u w=0.5u",
             "X8 q net_3 VSS rppd l=5u w=1u",        # another width: not joined
             "X9 net_3 VSS VSS sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=0.13u",
             "Cw1 net_1 VSS 1e-15",
             "Cw2 net_2 VSS 2e-15",
             "Rfloat0 net_2 0 1e15",
             ".ends"]
    out, chains, segments = mf.merge_series(lines)
    res = [ln for ln in out if "rppd" in ln]
    assert chains == 1 and segments == 3 and len(res) == 2
    assert set(res[0].split()[1:3]) == {"p", "q"} and "l=25u" in res[0]
    # the inner nets' capacitance moves to the chain's ends, the ties on them go
    assert "Cw1 p VSS 1e-15" in out and "Cw2 q VSS 2e-15" in out
    assert not any(ln.startswith("Rfloat") for ln in out)
    assert not any("net_1" in ln or "net_2" in ln for ln in out)
