"""Measurements on ngspice output"""

from .loop import loop_margins
from .response import damping, deviation_db, f0_q, gain_db_at, notch_depth_db
from .waveform import (common_window, function_gains, settle_time, settle_tone_time,
                       thd_pct, tone)
from .wrdata import MeasureError, read_wrdata

__all__ = [
    "MeasureError", "common_window", "damping", "deviation_db", "f0_q", "gain_db_at", "function_gains", "loop_margins",
    "notch_depth_db",
    "read_wrdata", "settle_time", "settle_tone_time", "thd_pct", "tone",
]
