# Elltune measurement library

from .measure import (BandpassPeak, CodeFigures, bandpass_peak, code_figures, overshoot_pct, rejection_db,
                      settle_time, step_residual_pct, thd_db, tone_amplitudes, worst)
from .spicedata import read_wrdata

__all__ = ["BandpassPeak", "CodeFigures", "bandpass_peak", "code_figures", "overshoot_pct", "read_wrdata",
           "rejection_db", "settle_time", "step_residual_pct", "thd_db", "tone_amplitudes", "worst"]
