"""Figures of the rectifier testbenches, read from ngspice wrdata files."""

from measure.waveform import MeasureError, Waveform, WaveformError, read_waveform

__all__ = ["MeasureError", "Waveform", "WaveformError", "read_waveform"]
