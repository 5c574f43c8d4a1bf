# DCO medium bank weights

The medium bank is an 8-bit binary bank of 255 identical unit cells, and bit k is 2^k of them. A unit is a pair of 0.408 fF capacitors from P and N to their inner nodes, a one-fin pMOS switch between the inner nodes and a 2000 kΩ bias resistor from each inner node to VMID. The logic takes one mean medium step, r fine codes, back out of its integrator at every medium carry, so every carry step must equal the mean step to a few percent.

## 1 Cause

The earlier bank gave each bit its own capacitor pair, its own switch (1, 2, 2, 4, 8, 16, 31 and 62 fins for bits 0 to 7) and its own bias resistors, with one 0.15 fF wire on each inner net. A bit's period step follows its on-resistance times its capacitance and the fixed wire in series with an open switch, not its capacitor alone. The capacitors had been trimmed to binary steps at typical, 0.665 V, but the switches carried 2.45, 2.80 and 1.46 fins a fF in bits 0 to 2 against 1.55 to 1.63 in the rest. At slow the on-resistance therefore left bits 0 and 1 heavy and bit 2 light, and the carries 131 to 132 and 159 to 160 came out at 0.82 and 1.30 mean steps (Review of the self-calibrating loop, finding M10). No trim of the capacitors alone could hold every corner.

## 2 Fix

Every bit is now built from the same unit, so its on-resistance, capacitance and wires scale together and its step is 2^k unit steps at every corner. Literal copies would add about 740 transistors to the whole deck, so bit k is written as the unit scaled by exactly 2^k. The table lists the devices of one bit.

| Device | Unit | Bit k |
|---|---|---|
| Capacitor, P and N side | 0.408 fF | 0.408 fF with m = 2^k |
| pMOS switch | 1 fin | 2^k fins |
| Bias resistor, each inner node | 2000 kΩ | 2000 kΩ with m = 2^k |
| Wire, each inner net | 0.15 fF | 2^k wires |

Every value is scaled by cap_scale or res_scale as before. The wire-load tool counts a device written with m = K as K devices in parallel, each with its own wire, so a local net gets as many wires as the largest m on it. The wire capacitor of such a net carries m = K, and ports get none. ngspice scales C and R by m, which a test deck confirmed (an RC of both scaled by 32 kept its time constant, and C alone scaled by 32 gave 1 - e^(-1/32) at one unscaled time constant). Every other cell's netlist is byte-identical to the one before, single and doubled wires.

The unit capacitor is bit 0 of the trimmed bank, so the mean step and r stay where they were. The switch fins of a bank rise from 126 to 255, so each medium pin (M0 to M7) now drives 2^k fins in each of the three banks.

## 3 Steps over the ramp's codes

The dco bench measures the period at every medium code that the temperature ramp passes at the 5 GHz coarse code. The lock code is found from the steps deck, and the ramp moves it up as the ring slows when hot, so the run at -40 °C covers the 64 codes above it and the run at 125 °C the 64 codes below. One deck of 6 cycles a point, with one time step for every point, gives each code's step, and each carry (a step that sets bit 1 or above) is divided by the mean of the unit steps on either side. The unit steps themselves drift by up to 4 % along the 64 codes (from 1.03 to 0.96 of the window's mean at slow, 125 °C), smoothly, as the ring's period departs from a straight line in its load.

The table gives the worst carry of each run, in unit steps, from the runs of this change on the schematic netlists (single wires unless stated). The bench runs at the corner's own supply, 0.7 V at typical, 0.665 V at slow and 0.735 V at fast.

| Run | Coarse | Lock code | Codes | Worst carry | r | CPU |
|---|---|---|---|---|---|---|
| typical, -40 °C | 25 | 136 | 136 to 200 | 1.002 (143 to 144) | 22.34 | 197 s |
| typical, 125 °C | 28 | 127 | 63 to 127 | 1.002 (77 to 78) | 22.16 | 203 s |
| slow, -40 °C | 31 | 169 | 169 to 233 | 1.001 (217 to 218) | 21.89 | 221 s |
| slow, 125 °C | 31 | 207 | 143 to 207 | 0.998 (205 to 206) | 21.93 | 240 s |
| fast, -40 °C | 12 | 132 | 132 to 196 | 0.987 (157 to 158) | 22.67 | 200 s |
| fast, 125 °C | 16 | 136 | 72 to 136 | 0.991 (95 to 96) | 22.43 | 232 s |
| typical, -40 °C, doubled wires | 27 | 135 | 135 to 199 | 0.999 (195 to 196) | 26.17 | 225 s |
| typical, 125 °C, doubled wires | 30 | 124 | 60 to 124 | 0.999 (67 to 68) | 26.03 | 271 s |

A first slow run with 12 cycles a point took 312 and 317 CPU-s and found every carry within 0.1 % of the unit step, so the ramp deck was cut to 6 cycles to keep the bench well inside its 360 s budget. Before the change the worst carries near the lock codes were 1.02 at typical 0.665 V, 1.03 at typical 0.735 V, 1.30 at slow 0.665 V (159 to 160, with 0.82 at 131 to 132) and 1.10 at fast 0.735 V (123 to 124, with 0.87 at 127 to 128), all in mean steps of the whole bank, from step decks of 12 cycles a point on the trimmed bank. In the model runs of the results record the ramps at N = 16 move 39 to 52 codes at slow, 65 to 85 at typical and 108 to 137 at fast, so the bench's 64 codes cover the slow ramps and most of the typical ones. A lock code beyond the bank is clipped to its end.

## 4 Frequency plan

The open switches of 255 units leave 255 capacitors in series with their inner nets' wires and junctions, against 8 before, so the bank's load at every code above 0 is larger and the DCO is slower. The table compares the dco bench before (commit 38095f8) and after.

| Corner, temperature | Coarse of 5 GHz, before | after | fmax before | after | Span up, down after |
|---|---|---|---|---|---|
| typical, -40 °C | 20 | 25 | 34.31 GHz | 12.31 GHz | 45.4 %, 24.1 % |
| typical, 125 °C | 22 | 28 | 30.66 GHz | 10.95 GHz | 55.2 %, 26.8 % |
| slow, -40 °C | 27 | 31 | 26.54 GHz | 8.18 GHz | 89.0 %, 34.0 % |
| slow, 125 °C | 28 | 31 | 23.82 GHz | 7.30 GHz | 89.3 %, 34.4 % |
| fast, -40 °C | 7 | 12 | 42.76 GHz | 18.34 GHz | 23.5 %, 16.2 % |
| fast, 125 °C | 11 | 16 | 38.06 GHz | 16.25 GHz | 27.8 %, 18.1 % |

The rows dco_fmin, dco_fmax and dco_band_overlap stay met at every corner and both temperatures. With doubled wires fmax falls to 7.79 GHz at typical, 125 °C. Slow with doubled wires was not run, and scaled by the single-wire ratio of slow to typical it would lie near 5.2 GHz, below the row's 5.625 GHz. At slow the 5 GHz point lies at coarse 31 with medium 169 at -40 °C and 207 at 125 °C, outside the 96 to 159 that the medium search reaches. The model run at slow 0.665 V chose coarse 31 for N = 14, 16 and 18 at both calibration temperatures, and its loop did not lock (the transfer stayed above -3 dB up to 70 MHz), so the bench stopped. A unit of 0.25 fF brings slow, 125 °C back to coarse 30 and medium 136 (the dco bench's `--find` of 5 GHz, with the unit changed in a copy of the netlist), but halves r to 11.8, so it was not taken. The ring or the coarse bank has to give back about four coarse steps at slow before the medium bank of unit cells can be used at every corner.

## 5 Model

The model measures the medium bits near the lock code of each fitted coarse code, instead of from medium 0. A first deck at each calibration temperature gives the period at medium 0, 128 and 255 of each chosen coarse code, and the lock code of each ratio follows by interpolation in period. The reference code of a coarse code is the mean lock code of the ratios that choose it (printed as band_reference_medium_cNN).

The model's period is the sum of its bits, so it cannot follow the slow drift of the unit step along the bank, and bits measured over windows of different width turn that drift into false carries. A first version toggled each bit from the reference. Bit 7 then held the mean step over 128 codes on one side of the reference and the low bits the step beside it, and the run at fast 0.665 V gave a peak ramp error of 73.2 ps with one loss-of-lock flag (N = 18 from -40 °C, reference 123 at coarse 20) and 32.6 ps at N = 14, against 7.5 to 9.5 ps in the other four ramps, although the dco bench finds every carry at fast (0.735 V) within 1.3 %. Each bit is now set so that the model's carry into it equals the circuit's carry into that bit nearest the reference (the step from c - 1 to c, with c the odd multiple of 2^k nearest the reference). Every carry of the model near lock is then the circuit's, and the drift of the step away from lock becomes a slow change of gain instead of a jump at one code. The band deck holds the reference at fine 0, 32 and 64 and both codes of each of the eight carries, 17 to 19 points a coarse code against 11 before.

The model bench was run with `signoff sim signoff/blare.toml model --corner X --at vdd=0.665` on the unit bank with the carry fit. The figures come from the model fitted to the schematic blocks at the corner. The table compares them with the results record of commit 6183e77 (trimmed bank, bits from medium 0).

| Corner, 0.665 V | Bank | Ramp peak error | Loss-of-lock flags | Slips | Lock time | Bandwidth | Peaking | CPU |
|---|---|---|---|---|---|---|---|---|
| fast | before | 28.98 ps | 0 | 0 | 4.304 µs | 1.77 to 1.91 MHz | 1.76 to 2.04 dB | |
| | after | 8.01 ps | 0 | 0 | 4.435 µs | 1.78 to 1.91 MHz | 1.74 to 2.00 dB | 532 s |
| typical | before | 18.72 ps | 0 | 0 | 4.48 µs | 1.66 to 1.73 MHz | 1.73 to 2.57 dB | |
| | after | 8.48 ps | 0 | 0 | 5.046 µs | 1.70 to 1.75 MHz | 1.66 to 2.73 dB | 632 s |
| slow | before | 117.08 ps | 1 | 0 | 4.528 µs | 1.81 to 1.92 MHz | 1.31 to 1.90 dB | |
| | after | stopped, section 4 | | | | | | |

Every ramp at fast and typical now peaks at 7.2 to 8.5 ps, and the ramp rows are met there. The lock time at typical rises past the specification's 5 µs because the coarse search steps up from code 0 one code at a time and the cold starts now end at coarse 25 and 30 instead of 19 and 24. Bandwidth and peaking stay where code 0 of the TDC holds them (Review of the self-calibrating loop, finding M11).
