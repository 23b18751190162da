"""Karvel loop model and waveform measurements."""
