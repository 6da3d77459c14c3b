"""Waveform measurements for the fraction-tick benches."""

from measure.waveform import WaveformError, load_waveform

__all__ = ["WaveformError", "load_waveform"]
