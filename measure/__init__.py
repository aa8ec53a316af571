"""Waveform measurements for the bodkin-lo benches."""
