"""Measurements on ngspice results for the mixer benches."""

from .checks import MeasureError
from .detector import channel_fit, first_crossing, larger_reading, phase_extremes, reading_db, window_mean
from .figures import decode_code, largest_deviation, parse_figures, print_figure, worst
from .rawfile import read_ascii_raw
from .rf import (
    device_noise_powers,
    differential_component_dbm,
    differential_tone_power_dbm,
    dsb_noise_figure_db,
    if_referred_noise_factor,
    noise_figure_db,
    s11_max_db,
    tone_power_dbm,
)
from .waveform import period_power, resample, settle_time, steady_filtered_energy, tone, tone_fit
from .wrdata import read_wrdata

__all__ = [
    "MeasureError",
    "channel_fit",
    "decode_code",
    "device_noise_powers",
    "differential_component_dbm",
    "differential_tone_power_dbm",
    "dsb_noise_figure_db",
    "first_crossing",
    "if_referred_noise_factor",
    "larger_reading",
    "largest_deviation",
    "noise_figure_db",
    "parse_figures",
    "period_power",
    "phase_extremes",
    "print_figure",
    "read_ascii_raw",
    "read_wrdata",
    "reading_db",
    "resample",
    "s11_max_db",
    "settle_time",
    "steady_filtered_energy",
    "tone",
    "tone_fit",
    "tone_power_dbm",
    "window_mean",
    "worst",
]
