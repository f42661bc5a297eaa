"""Measurement code of the fcpll benches: reads ngspice waveforms and times their edges."""
