"""Measurements on ngspice output"""

from .loop import loop_margins
from .response import damping, f0_q, notch_depth_db
from .waveform import (common_window, function_gains, settle_time, settle_tone_time,
                       thd_pct, tone)
from .wrdata import MeasureError, read_wrdata

__all__ = [
    "MeasureError", "common_window", "damping", "f0_q", "function_gains", "loop_margins",
    "notch_depth_db",
    "read_wrdata", "settle_time", "settle_tone_time", "thd_pct", "tone",
]
