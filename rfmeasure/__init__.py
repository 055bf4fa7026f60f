"""Measurements on ngspice waveforms of the rf16x16 benches."""
