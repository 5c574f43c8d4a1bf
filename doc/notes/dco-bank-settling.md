# Slow DCO drift from the bank bias

In the first whole-loop run with a working TDC at typical, the codes followed the phase error, yet the DCO frequency rose from 5.0003 to 5.041 GHz over 30 reference cycles while the loop lowered the fine code from 37 to 15. The error ran away at about -20 ps a cycle and the codes saturated. The open-loop starts that set the preset codes had measured the frequency only between 2 and 8 ns after the ring started.

A DCO-only run at fixed codes (coarse 21, medium 141, fine 34, typical, started from the operating point of the stopped ring) showed the cause. The frequency rose from 4.964 GHz at 2 ns to 5.019 GHz at 100 ns, a drift of 1.1 % with a time constant of about 40 ns. Each inner node of the coarse and medium units hung on 2 Mohm to VMID, so the largest units settled with 2 Mohm times 81 fF, 160 ns, after the ring's swing moved their DC level. VMID itself hung on a 1.4 and 2.6 Mohm divider.

Each bias resistor is now the lesser of 2 Mohm and 1 ns over its unit's capacitor (12.4 kohm for the 81 fF coarse unit), still more than 30 times the unit's impedance at 5 GHz, and VMID comes from a 1.4 and 2.6 kohm divider (175 uA). In the same DCO-only run the frequency then settled within about 12 ns and stayed within 0.1 MHz from 48 to 60 ns. The ring still needs about 12 ns after it starts, so the lock bench closes the loop four reference cycles after the reset release, and its open-loop starts measure the frequency over their last 6 ns, about 19 ns after the start. The lock bench fails when the frequency still drifts by more than 1.5 fine codes across that window. A medium carry moves one unit, which now settles within about 1 ns.
