# ----------------------------------------------------------------------------
# budget.py: noise budget by block from ngspice's noise vectors
# ----------------------------------------------------------------------------
"""Noise budget by block, from ngspice's per-device noise vectors.

`noise v(out) src lin 1 f f 1` (one point a summary) leaves one vector a device in the noise1 plot,
onoise_<device> = that device's output noise amplitude (V/rtHz; its parts _thermal, _flicker, ...
are not counted again). A block's share of the output power is the sum of its devices' squares.

    P_block = sum over devices d of block: onoise_d^2          (V^2/Hz at the output)

A device belongs to the first block whose instance path (as a prefix, after the device's own
letter and dot) matches; a device that no block claims goes to "other", so the parts always add
up to the total.
"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass

_LINE = re.compile(r"^\s*(onoise|inoise)_(\S+?)\s*=\s*(\S+)\s*$")


@dataclass(frozen=True)
class NoiseRun:
    """One noise run at one frequency: each device's output noise (V/rtHz), the total output noise
    (V/rtHz) and the input-referred total (per rtHz of the input source's unit)."""

    devices: dict
    onoise: float
    inoise: float

    @property
    def gain(self):
        """Output per unit of input (V/A for a current source): onoise / inoise."""
        return self.onoise / self.inoise


def read_device_noise(lines):
    """NoiseRun from the 'onoise_<device> = value' and 'inoise_spectrum' lines of one noise run.

    Part vectors (onoise_<device>_thermal, _flicker, ...) are skipped where their device is also
    listed. Raises ValueError on a value that is not finite or negative, a missing total, a zero
    input-referred total, or no device line.
    """
    vals, inoise = {}, None
    for ln in lines:
        m = _LINE.match(ln)
        if not m:
            continue
        try:
            x = float(m.group(3))
        except ValueError:
            raise ValueError(f"unreadable noise value {m.group(3)!r} of {m.group(2)}") from None
        if not (math.isfinite(x) and x >= 0):
            raise ValueError(f"noise value of {m.group(1)}_{m.group(2)} is {m.group(3)}")
        if m.group(1) == "inoise":
            if m.group(2).lower() == "spectrum":
                inoise = x
        else:
            vals[m.group(2).lower()] = x
    if "spectrum" not in vals or inoise is None:
        raise ValueError("no onoise_spectrum or inoise_spectrum line: not a noise run's output")
    if inoise == 0:
        raise ValueError("input-referred noise is zero: the input source does not reach the output")
    dev = {}
    for k, x in vals.items():
        if k == "spectrum" or _is_part(k, vals):
            continue
        dev[k] = x
    if not dev:
        raise ValueError("no per-device noise lines (was pts_per_summary = 1 given?)")
    return NoiseRun(devices=dev, onoise=vals["spectrum"], inoise=inoise)


def _is_part(key, vals):
    """True where key is a part of a device also listed whole: <device>_<part> (thermal, flicker,
    idid, rgate, ...). Lines whose names hold spaces (a resistor model's parts) never match."""
    i = key.rfind("_")
    while i > 0:
        if key[:i] in vals:
            return True
        i = key.rfind("_", 0, i)
    return False


def block_of(device, blocks):
    """Name of the block that claims a device; blocks is a list of (name, [path prefixes])."""
    d = device.lower()
    # ngspice names a device by its card letter and its path: r.xdut.xcore.xvar.xrl1.rppd, or
    # n.xdut.xcore.xgm.xmn1.nsg13_lv_nmos for an OSDI device; match the path after the letter.
    # An extracted core names its devices INSTANCE_DEVICE_N (layout/merge_fingers.py): a dot and an
    # underscore count alike, so xcore.xvar.xrt matches xcore.xvar_xrt1_137 too.
    path = (d.split(".", 1)[1] if "." in d else d).replace(".", "_")
    for name, prefixes in blocks:
        if any(path.startswith(p.lower().replace(".", "_")) for p in prefixes):
            return name
    return "other"


def by_block(dev, blocks, scale=1.0):
    """{block: power} from {device: amplitude}: amplitudes squared, times scale, summed by block.

    The blocks' sum equals the sum of the devices' squares (a device no block claims is 'other').
    """
    out = {name: 0.0 for name, _ in blocks}
    out["other"] = 0.0
    for d, a in dev.items():
        out[block_of(d, blocks)] += scale * a * a
    return out


def entering_fraction(y_re, y_im):
    """Share of a noise current injected at the tail node that enters the pair at 2 f0.

    The tail node's admittance Y = 1/Z (from the .ac of that node at 2 f0) is the pair's sources,
    mostly a conductance, in parallel with the tail capacitor and the mirror's drain, mostly a
    susceptance; the current divides as the admittances, so the pair takes |Re Y| / |Y| of the
    current (as an amplitude). Raises ValueError on a zero or non-finite admittance.
    """
    if not (math.isfinite(y_re) and math.isfinite(y_im)):
        raise ValueError("admittance is not finite")
    mag = math.hypot(y_re, y_im)
    if mag == 0:
        raise ValueError("zero admittance")
    return abs(y_re) / mag


def fm_bound(kvco_hz_v, runs, u_per_vtune=2.0):
    """{device: FM amplitude in Hz/rtHz} of the varactor slices, and the slice that bounds it.

    runs[h] is {device: amplitude of u_h} (V/rtHz), u_h being slice h's tuning voltage with both
    halves summed, which VTUNE moves by u_per_vtune volts a volt (2: one volt in each half). The
    FM density is sum_d (sum_h w_h a_hd)^2 with w_h >= 0 the slices' large-signal shares (Hz per
    volt of u_h, summing to |Kvco| / u_per_vtune) and a_hd >= 0 the in-phase transfers of device d
    (at the offset, far below every bias corner). With the shares unknown, the largest value over
    all shares lies at a corner of their simplex, the whole Kvco through one slice:

        S_f <= (|Kvco| / u_per_vtune)^2 x max_h sum_d a_hd^2

    Returns ({device: |Kvco| / u_per_vtune x a_h*d}, h*) for the slice h* that gives the maximum:
    exact for a source that moves every slice alike (the VTUNE source), a bound for the others.
    """
    if not runs:
        raise ValueError("no slice runs")
    if not (math.isfinite(kvco_hz_v) and math.isfinite(u_per_vtune) and u_per_vtune > 0):
        raise ValueError("Kvco and the tuning ratio must be finite (the ratio positive)")
    k = abs(kvco_hz_v) / u_per_vtune
    powers = [sum(a * a for a in r.values()) for r in runs]
    h = max(range(len(runs)), key=lambda i: powers[i])
    return {d: k * a for d, a in runs[h].items()}, h
