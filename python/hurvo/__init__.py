# ----------------------------------------------------------------------------
# __init__.py: Hurvo's measurement code, its public names
# ----------------------------------------------------------------------------
"""Hurvo measurement code: waveforms, frequency, amplitude, start-up time, Kvco, phase-noise estimate.

Units: s, V, A, Hz, Ohm, K; Kvco in Hz/V; noise densities in V^2/Hz, A^2/Hz or Hz^2/Hz; dB, dBc/Hz.
"""

from .waveform import WaveformError, read_wrdata, check_waveform, window
from .measure import (KvcoError, differential, rising_crossings, zero_cross_frequency, cycle_envelope,
                      amplitude_vpp, supply_time, startup_t90, kvco, require_rising_kvco, worst,
                      worst_index, flatness_db)
from .leeson import (PhaseNoise, K_TAIL_2F0, tail_2f0_at_tank, noise_factor, leeson_dbc, fm_dbc,
                     fm_density_csd, csd_from_parts, fm_density_parts, phase_noise)
from .detector import DET_GAIN, DET_OFFSET_V, det_vpp, det_err_pct
from .report import figure_line

__all__ = [
    "WaveformError", "read_wrdata", "check_waveform", "window",
    "KvcoError", "differential", "rising_crossings", "zero_cross_frequency", "cycle_envelope",
    "amplitude_vpp", "supply_time", "startup_t90", "kvco", "require_rising_kvco", "worst",
    "worst_index", "flatness_db",
    "PhaseNoise", "K_TAIL_2F0", "tail_2f0_at_tank", "noise_factor", "leeson_dbc", "fm_dbc", "fm_density_csd", "csd_from_parts",
    "fm_density_parts", "phase_noise",
    "DET_GAIN", "DET_OFFSET_V", "det_vpp", "det_err_pct",
    "figure_line",
]
