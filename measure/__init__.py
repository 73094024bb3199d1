"""Frequency, slope and bitstream measurements for the modulator benches."""

from .waveform import (MeasurementError, read_wrdata, crossings, frequency, slope,
                       time_constant, sample_at_edges, density, density_error_pct,
                       mean_in_window, trial_counts, read_samples)
from .decisions import check_decisions

__all__ = ["MeasurementError", "read_wrdata", "crossings", "frequency", "slope",
           "time_constant", "sample_at_edges", "density", "density_error_pct",
           "mean_in_window", "trial_counts", "read_samples", "check_decisions"]
