# ----------------------------------------------------------------------------
# test_rcnet.py: the core's wiring read from its rc extraction
# ----------------------------------------------------------------------------
"""python/hurvo/rcnet.py on a small rc netlist with known resistances (tests/cases/rc_core_small.spice),
and layout/rc_netlist.py on a small Magic netlist."""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from hurvo.rcnet import RCNet, RCNetError, drops_mv, interpolate, rising_zero, value

ROOT = Path(__file__).resolve().parent.parent
CASE = (ROOT / "tests" / "cases" / "rc_core_small.spice").read_text()
spec = importlib.util.spec_from_file_location("rc_netlist", ROOT / "layout" / "rc_netlist.py")
rcn = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rcn)


def par(*r):
    return 1.0 / sum(1.0 / x for x in r)


@pytest.fixture(scope="module")
def net():
    return RCNet(CASE)


def test_nets(net):
    assert net.net_of("LOP__t3") == "LOP"
    assert net.net_of("TAIL__t1") == "TAIL"
    assert net.net_of("VSS__t9") == "VSS"
    assert net.tail_net() == "TAIL"
    assert net.n_caps == 3


def test_tank_groups(net):
    g = net.tank_groups("LOP")
    assert sorted(g["gain_cell"]) == ["LOP__t1", "LOP__t2"]
    assert g["slice1_30um"] == ["LOP__t3"]
    assert g["band0_unit1"] == ["LOP__t4"]
    assert g["trim"] == ["LOP__t5"]
    assert sorted(g["all"]) == [f"LOP__t{i}" for i in range(1, 7)]
    gn = net.tank_groups("LON")
    assert sorted(gn["gain_cell"]) == ["LON__t1", "LON__t2"]
    assert gn["band0_unit1"] == ["LON__t4"]


def test_supply_groups(net):
    s = net.supply_groups()
    assert sorted(s["mt_source"]) == ["VDD__t1", "VDD__t2"]      # XT2's source is its first node
    assert sorted(s["mt_drain"]) == ["TAIL__t3", "TAIL__t4"]
    assert sorted(s["pair_p_source"]) == ["TAIL__t1", "TAIL__t2"]
    assert sorted(s["pair_n_source"]) == ["VSS__t1", "VSS__t2"]


def test_resistance_known(net):
    g = net.tank_groups("LOP")
    r, rw = net.resistance(["LOP"], g["gain_cell"])
    assert r == pytest.approx(10 + par(20, 20), rel=1e-9)     # 20, not 40 or 30
    assert rw == pytest.approx(30, rel=1e-9)
    assert net.resistance(["LOP"], g["slice1_30um"]) == pytest.approx((40, 40), rel=1e-9)
    assert net.resistance(["LOP"], g["band0_unit1"]) == pytest.approx((50, 50), rel=1e-9)
    r_all = par(1, 10 + par(20, 20, 30, 40, 50))
    r, rw = net.resistance(["LOP"], g["all"])
    assert r == pytest.approx(r_all, rel=1e-9)
    assert rw == pytest.approx(60, rel=1e-9)
    s = net.supply_groups()
    assert net.resistance(["VDD"], s["mt_source"]) == pytest.approx((4 + par(6, 12), 16), rel=1e-9)
    assert net.resistance(s["mt_drain"], s["pair_p_source"]) == pytest.approx((1 + 2.5, 1 + 5), rel=1e-9)
    assert net.resistance(["VSS"], s["pair_n_source"]) == pytest.approx((1.5, 3), rel=1e-9)
    # the same answer with the groups given the other way round, and with a repeated node
    assert net.resistance(s["pair_p_source"], s["mt_drain"])[0] == pytest.approx(3.5, rel=1e-9)
    assert net.resistance(["VDD", "VDD"], s["mt_source"] * 2)[0] == pytest.approx(8, rel=1e-9)
    # the farthest terminal whichever order the group is given in
    for order in (["VDD__t1", "VDD__t2"], ["VDD__t2", "VDD__t1"]):
        assert net.resistance(["VDD"], order) == pytest.approx((8, 16), rel=1e-9)


def test_resistance_errors(net):
    with pytest.raises(RCNetError):
        net.resistance(["LOP"], ["LON__t1"])              # two nets
    with pytest.raises(RCNetError):
        net.resistance(["LOP"], [])


def test_drops_both_orders(net):
    s = net.supply_groups()
    volts = {"VDD": 1.2, "VSS": 0.0, "VDD__t1": 1.19, "VDD__t2": 1.17, "TAIL__t3": 0.95,
             "TAIL__t4": 0.96, "TAIL__t1": 0.93, "TAIL__t2": 0.94, "VSS__t1": 0.004, "VSS__t2": 0.001}
    d = drops_mv(volts, s)
    assert d["vdd"] == pytest.approx(30.0)
    assert d["tail"] == pytest.approx(30.0)
    assert d["vss"] == pytest.approx(4.0)
    assert d["sum"] == pytest.approx(64.0)
    # the worst terminals swapped between the two devices of each group: the same drops
    sw = dict(volts, **{"VDD__t1": 1.17, "VDD__t2": 1.19, "TAIL__t3": 0.96, "TAIL__t4": 0.95,
                        "TAIL__t1": 0.94, "TAIL__t2": 0.93, "VSS__t1": 0.001, "VSS__t2": 0.004})
    assert drops_mv(sw, s) == pytest.approx(d)
    with pytest.raises(RCNetError):
        drops_mv({k: v for k, v in volts.items() if k != "TAIL__t2"}, s)
    with pytest.raises(RCNetError):
        drops_mv(dict(volts, VSS__t1=float("nan")), s)


@pytest.mark.parametrize("edit", [
    lambda t: "",                                                    # empty
    lambda t: t.replace(".subckt hurvo_core", ".subckt other"),      # no core
    lambda t: t.replace("R2 LOP__n0 LOP__t1 20", "R2 LOP__n0 LOP__t1 2x0"),   # garbled value
    lambda t: t.replace("R2 LOP__n0 LOP__t1 20", "R2 LOP__n0 20"),            # a node missing
    lambda t: "\n".join(ln for ln in t.splitlines() if not ln.startswith("R")),  # no wiring R
    lambda t: t.replace("LOP LON VTUNE BAND1", "LOP LON BAND1", 1),  # a port missing
    lambda t: t.replace("R24 VSS VSS__t9 1", "R24 VSS VDD__t3 1"),   # VDD shorted to VSS
    lambda t: t.replace("R8 LON LON__t1 5", "R8 LON LON__t1 0"),     # a 0 Ohm resistor
])
def test_garbled_fails(edit):
    with pytest.raises(RCNetError):
        RCNet(edit(CASE))


def test_missing_groups_fail():
    with pytest.raises(RCNetError):                  # no tail mirror
        RCNet(CASE.replace("XT1 TAIL__t3 pg VDD__t1", "XT1 TAIL__t3 pg pg")
              .replace("XT2 VDD__t2 pg TAIL__t4", "XT2 pg pg TAIL__t4")).supply_groups()
    with pytest.raises(RCNetError):                  # no varactor slice
        RCNet(CASE.replace("XV1 VTUNE__t1 g1__t1 VTUNE__t1", "XV1 VSS__t9 g1__t1 VTUNE__t1")
              .replace("XV2 VTUNE__t1 g2 VTUNE__t1", "XV2 VSS__t9 g2 VTUNE__t1")).tank_groups("LOP")


def test_value():
    assert value("0.3f") == pytest.approx(0.3e-15)
    assert value("10k") == 1e4
    assert value("2meg") == 2e6
    assert value("1e15") == 1e15
    for bad in ("", "abc", "1..2", "3q"):
        with pytest.raises(RCNetError):
            value(bad)


def test_rising_zero_and_interpolate():
    f = np.linspace(2.0e9, 3.0e9, 11)                 # 100 MHz steps
    yi = (f - 2.43e9) * 1e-12                           # rises through 0 at 2.43 GHz
    assert rising_zero(f, yi) == pytest.approx(2.43e9, rel=1e-12)
    # falls through zero at 2.2 GHz, then rises at 2.8 GHz: the rising one
    dip = (f - 2.2e9) * (f - 2.8e9) * 1e-21
    assert rising_zero(f, dip) == pytest.approx(2.8e9, rel=1e-12)
    with pytest.raises(RCNetError):                    # falls, never rises: no resonance
        rising_zero(f, -yi)
    yr = 1e-3 + (f - 2.0e9) * 1e-12                     # 1 mS + 1 mS/GHz
    assert interpolate(f, yr, 2.43e9) == pytest.approx(1.43e-3, rel=1e-9)
    with pytest.raises(RCNetError):
        interpolate(f, yr, 3.5e9)
    with pytest.raises(RCNetError):
        rising_zero(f, np.where(f > 2.5e9, np.nan, yi))
    with pytest.raises(RCNetError):
        rising_zero(f[::-1], yi)


MAGIC = """\
* NGSPICE file created from hurvo_core_rc.ext - technology: ihp-sg13g2

.subckt hurvo_core_rc VTUNE BAND1 BAND0 IREF PON1 PON2 VDD VSS LOP
+ LON
X0 LOP.t0 LON.t0 VSS.t1 VSS.t0 sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=0.25u
X1 a_10_20.t0 a_30_40.t1 VSS.t2 rppd l=15u w=1u
X2 LOP.t1 a_10_20.t1 cap_cmim l=27u w=27u
R0 LOP LOP.n0 1.5
R1 LOP.n0 LOP.t0 2.5
R2 LOP.n0 LOP.t1 3
R3 a_10_20.t0 a_10_20.t1 4
R4 LON LON.t0 1
C0 a_5_5# LOP.n0 0.1f $ **FLOATING
C1 LON.t0 VSS 0.2f
.ends
"""
PORTS = ["LOP", "LON", "VTUNE", "BAND1", "BAND0", "IREF", "PON1", "PON2", "VDD", "VSS"]


def test_rc_netlist_convert():
    text, counts = rcn.convert(MAGIC, PORTS)
    lines = text.splitlines()
    assert ".subckt hurvo_core " + " ".join(PORTS) in lines
    assert "X0 LOP__t0 LON__t0 VSS__t1 VSS__t0 sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=0.25u pre_layout=0" in lines
    assert "X1 a_10_20__t0 a_30_40__t1 VSS__t2 rppd l=15u w=1u postsim=1" in lines
    assert "C0 a_5_5_h LOP__n0 0.1f" in lines
    assert "Rfloat0 a_5_5_h 0 1e15" in lines
    assert counts == {"mos": 1, "res_dev": 1, "mim": 1, "other_dev": 0, "r": 5, "c": 2, "rfloat": 1,
                      "nets_scaled": 0}
    # the result reads back with every resistor
    net = RCNet(text + "\n")
    assert len(net.resistors) == 5
    assert net.resistance(["LOP"], ["LOP__t0"]) == pytest.approx((4.0, 4.0))


# LOP's shares to the substrate (3 fF + 1 fF) add up to its capacitance to the other nets; 1.5 fF of
# that is still written between LOP and LON (whose nodes Magic kept), so LOP's shares scale by
# (4 - 1.5) / 4 and LON's (2 fF) by (2 - 1.5) / 2; a net with nothing written keeps its share.
SHARES = MAGIC.replace("C1 LON.t0 VSS 0.2f", """C1 LON.t0 VSS 0.2f
C2 LOP LON 1.5f
C3 LOP.n0 VSS 3f $ **FLOATING
C4 VSS LOP.t1 1f $ **FLOATING
C5 LON.t0 VSS 2f $ **FLOATING
C6 a_10_20.t1 VSS 0.7f $ **FLOATING""")


def test_rc_netlist_shares_scaled():
    text, counts = rcn.convert(SHARES, PORTS)
    caps = {ln.split()[0]: ln.split()[3] for ln in text.splitlines() if ln.startswith("C")}
    assert rcn.farads(caps["C2"]) == pytest.approx(1.5e-15)
    assert rcn.farads(caps["C3"]) == pytest.approx(3e-15 * 2.5 / 4)
    assert rcn.farads(caps["C4"]) == pytest.approx(1e-15 * 2.5 / 4)
    assert rcn.farads(caps["C5"]) == pytest.approx(2e-15 * 0.5 / 2)
    assert rcn.farads(caps["C6"]) == pytest.approx(0.7e-15)
    assert rcn.farads(caps["C1"]) == pytest.approx(0.2e-15)
    assert counts["nets_scaled"] == 2 and counts["c"] == 7
    # LOP then holds 3 + 1 fF in all (its shares plus what is written to LON), as the
    # capacitance-only extraction has it
    lop = sum(rcn.farads(caps[c]) for c in ("C2", "C3", "C4"))
    assert lop == pytest.approx(4e-15)


def test_rc_netlist_bad_capacitor_value():
    with pytest.raises(rcn.NetlistError):
        rcn.convert(SHARES.replace("C5 LON.t0 VSS 2f", "C5 LON.t0 VSS 2q"), PORTS)


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("+ LON\n", "\n"),                              # a port lost
    lambda t: t + ".subckt other A\n.ends\n",                          # two subcircuits
    lambda t: t.replace("C1 LON.t0 VSS 0.2f", "C1 LON.t0 0.2f"),       # a node lost
    lambda t: t.replace("C1 LON.t0 VSS 0.2f", "V1 LON.t0 VSS 0"),      # a line it does not know
    lambda t: t.replace("R3 a_10_20.t0", "R3 a_10.20.t0"),             # a name ngspice splits
])
def test_rc_netlist_garbled(edit):
    with pytest.raises(rcn.NetlistError):
        rcn.convert(edit(MAGIC), PORTS)


def test_wiring_loss_known_answer():
    from hurvo.rcnet import wiring_loss
    # G0 = 3 mS, the wiring adds 0.3 mS (10 %): at 1/10 of the wiring it adds 0.03 mS
    g0, dev = wiring_loss(3.3e-3, 3.03e-3, 10)
    assert g0 == pytest.approx(3.0e-3, rel=1e-9)
    assert dev == pytest.approx(10.0, rel=1e-9)
    # a factor of 2: G(R/2) = 3.15 mS
    g0, dev = wiring_loss(3.3e-3, 3.15e-3, 2)
    assert (g0, dev) == (pytest.approx(3.0e-3), pytest.approx(10.0))
    # the two losses swapped read as wiring that takes loss away: the sign shows it
    assert wiring_loss(3.03e-3, 3.3e-3, 10)[1] < 0


@pytest.mark.parametrize("args", [(3.3e-3, 3.03e-3, 1), (3.3e-3, 3.03e-3, 0.5), (float("nan"), 3e-3, 10),
                                  (3.3e-3, None, 10), (-1e-3, -2e-3, 10)])
def test_wiring_loss_bad_input(args):
    from hurvo.rcnet import wiring_loss
    with pytest.raises(RCNetError):
        wiring_loss(*args)
