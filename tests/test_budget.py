# ----------------------------------------------------------------------------
# test_budget.py: the noise budget by block
# ----------------------------------------------------------------------------
"""The noise budget by block: per-device noise lines with known sums, parts, wrong input."""

import math

import pytest

from hurvo.budget import block_of, by_block, entering_fraction, read_device_noise, fm_bound

# Two devices of a noise run as ngspice prints them (one point a summary): an OSDI MOS with its
# parts, a resistor with its parts, a model resistor whose part names hold spaces, and the totals.
RUN = """\
inoise_spectrum = 2.000000e-11
onoise_n.xdut.xcore.xgm.xmn1.nsg13_lv_nmos = 3.000000e-09
onoise_n.xdut.xcore.xgm.xmn1.nsg13_lv_nmos_flicker = 1.000000e-09
onoise_n.xdut.xcore.xgm.xmn1.nsg13_lv_nmos_idid = 2.000000e-09
onoise_n.xdut.xcore.xgm.xmn1.nsg13_lv_nmos_rgate = 1.000000e-12
onoise_r.xdut.xcoil.r1 = 4.000000e-09
onoise_r.xdut.xcoil.r1_thermal = 4.000000e-09
onoise_n.xdut.xcore.xvar.xrp1.nr1 = 0.000000e+00
onoise_n.xdut.xcore.xvar.xrp1.nr1_body thermal noise = 0.000000e+00
onoise_spectrum = 5.000000e-09
"""

BLOCKS = [("gain cell", ["xdut.xcore.xgm"]), ("coil", ["xdut.xcoil"]),
          ("varactors", ["xdut.xcore.xvar"])]


def test_devices_and_totals():
    r = read_device_noise(RUN.splitlines())
    assert set(r.devices) == {"n.xdut.xcore.xgm.xmn1.nsg13_lv_nmos", "r.xdut.xcoil.r1",
                              "n.xdut.xcore.xvar.xrp1.nr1"}
    assert r.onoise == 5e-9 and r.inoise == 2e-11
    assert r.gain == pytest.approx(250.0)
    # 3^2 + 4^2 = 5^2: the devices add up to the total as powers, parts not counted twice
    assert math.sqrt(sum(a * a for a in r.devices.values())) == pytest.approx(r.onoise)


def test_blocks_unequal_both_orders():
    r = read_device_noise(RUN.splitlines())
    b = by_block(r.devices, BLOCKS, scale=1 / r.gain ** 2)
    assert b["gain cell"] == pytest.approx((3e-9 / 250) ** 2)
    assert b["coil"] == pytest.approx((4e-9 / 250) ** 2)
    assert b["coil"] > b["gain cell"]
    assert b["varactors"] == 0.0 and b["other"] == 0.0
    # blocks listed the other way round claim the same devices
    b2 = by_block(r.devices, list(reversed(BLOCKS)), scale=1 / r.gain ** 2)
    assert b2["gain cell"] == pytest.approx(b["gain cell"]) and b2["coil"] == pytest.approx(b["coil"])


def test_unclaimed_device_is_other():
    assert block_of("n.xdut.xdet.xm1.nsg13_lv_nmos", BLOCKS) == "other"
    assert block_of("r.xdut.xcoil.r1", BLOCKS) == "coil"


def test_entering_fraction():
    # a pure conductance takes all of the current, a pure susceptance none, 3 + 4j takes 3/5
    assert entering_fraction(0.05, 0.0) == 1.0
    assert entering_fraction(0.0, 0.06) == 0.0
    assert entering_fraction(3.0, 4.0) == pytest.approx(0.6)
    assert entering_fraction(3.0, -4.0) == pytest.approx(0.6)
    with pytest.raises(ValueError):
        entering_fraction(0.0, 0.0)
    with pytest.raises(ValueError):
        entering_fraction(float("nan"), 1.0)


@pytest.mark.parametrize("text", [
    "",                                                   # nothing printed
    "onoise_spectrum = 1e-9\n",                           # no input-referred total
    "inoise_spectrum = 1e-11\nonoise_spectrum = 1e-9\n",  # no device line
    RUN.replace("3.000000e-09", "nan"),                   # a garbled value
    RUN.replace("inoise_spectrum = 2.000000e-11", "inoise_spectrum = 0"),
])
def test_garbled_or_missing_fails(text):
    with pytest.raises(ValueError):
        read_device_noise(text.splitlines())


def test_fm_bound():
    # Kvco 200 MHz/V (100 MHz per volt of u_h). The VTUNE source moves u1 and u2 alike by
    # 2 x 5.76 nV: 1.152 Hz/rtHz through either slice, exactly. Slice 2 holds more noise power
    # (8 nV on its own resistor) than slice 1 (2 nV), so the bound puts Kvco through slice 2:
    # its resistor 0.8 Hz/rtHz, slice 1's resistor 0 (it does not move u2).
    u1 = {"r.xld.rvt": 11.52e-9, "r1": 2e-9}
    u2 = {"r.xld.rvt": 11.52e-9, "r2": 8e-9}
    s, h = fm_bound(200e6, [u1, u2])
    assert h == 1
    assert s["r.xld.rvt"] == pytest.approx(1.152)
    assert s["r2"] == pytest.approx(0.8) and "r1" not in s
    # the bound is at least the density of any split of Kvco between the slices
    for share in (0.0, 0.3, 0.5, 0.7, 1.0):
        w1, w2 = 100e6 * share, 100e6 * (1 - share)
        devs = set(u1) | set(u2)
        split = sum((w1 * u1.get(d, 0) + w2 * u2.get(d, 0)) ** 2 for d in devs)
        assert split <= sum(a * a for a in s.values()) * (1 + 1e-12)
    # unequal slices in the other order pick the same slice; a reversed slope counts by its size
    s2, h2 = fm_bound(-200e6, [u2, u1])
    assert h2 == 0 and s2 == pytest.approx(s)
    # a factor of 2 in the tuning ratio shows
    assert fm_bound(200e6, [u1, u2], u_per_vtune=1.0)[0]["r2"] == pytest.approx(1.6)
    with pytest.raises(ValueError):
        fm_bound(200e6, [])
    with pytest.raises(ValueError):
        fm_bound(float("nan"), [u1])


def test_extracted_names_take_their_block():
    # the extracted core's devices are named INSTANCE_DEVICE_N (layout/merge_fingers.py)
    blocks = [("taps", ["xdut.xcore.xvar.xrt"]), ("gain cell", ["xdut.xcore.xgm"]),
              ("core: dummies, unplaced", ["xdut.xcore."])]
    assert block_of("n.xdut.xcore.xvar_xrt1_137.nrhigh", blocks) == "taps"
    assert block_of("n.xdut.xcore.xgm_xmn1_35.nsg13_lv_nmos", blocks) == "gain cell"
    assert block_of("n.xdut.xcore.xlayout_82.nsg13_lv_nmos", blocks) == "core: dummies, unplaced"
    assert block_of("n.xdut.xcore.xvar_xrp1_12.nrppd", blocks) == "core: dummies, unplaced"
