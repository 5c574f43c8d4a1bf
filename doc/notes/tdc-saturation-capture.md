# Saturation missed at the slow corner

In the first full-range ramp at slow, every error above 128 ps read code 37 with DONE high instead of the full-scale code. The bench captured 0.97 ns after REF, and a pulse needs about 0.95 ns at slow to complete three laps, so the counter still read 2 with the pulse between stages 15 and 0. In the loop the logic captures 1.6 ns after REF, so the TDC itself was not changed. The bench now runs its conversions at the 3.2 ns reference period and captures on the rise of CKR, as the logic does.
