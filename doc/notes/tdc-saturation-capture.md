# Saturation missed at the slow corner

In the first full-range ramp at slow, every error above 128 ps read code 37 with DONE high instead of the full-scale code. The bench captured 0.97 ns after REF, and a pulse needs about 0.95 ns at slow to complete three laps, so the counter still read 2 with the pulse between stages 15 and 0. The full-range ramp now uses 2.0 ns frames, capturing 1.17 ns after REF and giving RST 0.56 ns to clear a pulse that is still running. The fine ramp keeps 1.5 ns frames, since its pulses end within 0.7 ns at slow. In the loop the logic captures 1.6 ns after REF, so the TDC itself was not changed.
