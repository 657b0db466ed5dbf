# ----------------------------------------------------------------------------
# detector.py: the detector's fixed conversion from reading to amplitude
# ----------------------------------------------------------------------------
"""reading = V(DET) - V(DETREF) in V; the amplitude is the differential peak-to-peak V(LOP) - V(LON)
in V. The constants are the ones stated in the hurvo_det schematic, fitted once to its typical
schematic run (tt, 1.2 V, 27 C, 2.45 GHz, 0.6 to 1.6 Vpp):
    Vpp = DET_GAIN x (reading + DET_OFFSET_V)
"""

from __future__ import annotations

import math

DET_GAIN = 6.55          # Vpp per V of reading
DET_OFFSET_V = 0.037     # V: the rectifier's conduction-angle loss at typical


def det_vpp(reading_v):
    """Differential peak-to-peak amplitude in V from the detector reading in V."""
    if not math.isfinite(reading_v):
        raise ValueError(f"reading must be finite, not {reading_v!r}")
    return DET_GAIN * (reading_v + DET_OFFSET_V)


def det_err_pct(reading_v, amp_vpp):
    """Magnitude in % of the detector's error against the measured amplitude amp_vpp (V)."""
    if not (math.isfinite(amp_vpp) and amp_vpp > 0):
        raise ValueError(f"amplitude must be positive, not {amp_vpp!r}")
    return 100.0 * abs(det_vpp(reading_v) - amp_vpp) / amp_vpp
