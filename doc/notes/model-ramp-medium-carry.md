# Ramp phase error at the medium bank's binary carries

The temperature ramp of the model misses the specification's 25 ps peak phase error. Every excursion beyond about 13 ps starts at a medium carry across a multiple of eight (135 to 136, 151 to 152), where bits 0 to 2 switch off and bit 3 switches on.

## 1 Cause

The medium bank is binary, and its low bits are slightly heavier than their binary share. At typical, 0.665 V, 25 °C and coarse 23 the bits shorten the period by 0.634, 1.234, 2.50 and 5.11 ps (bits 0 to 3), so the step from code 7 to 8 within each group of sixteen is 0.74 ps against a mean step of 0.63 ps. A direct simulation of the codes confirmed it: 0.826 ps for 135 to 136 and 0.831 ps for 151 to 152 against 0.674 ps for the average step of the bank, and 0.68 ps for 143 to 144. The logic moves the integrator back by one r, the mean step in fine codes, so each such carry leaves about 20 % of a medium step, four to five fine codes, as a frequency error. The phase then ramps at about 2 ps a cycle until the integrator has taken up the error, which with Kp·g = 0.07 takes tens of cycles.

Re-estimating r after each carry does not remove it, since the carries across a multiple of eight are one in eight and the carry before each of them saw an ordinary step. At slow the calibration leaves the medium code near mid, so the ramp crosses 127 to 128, where all seven lower bits switch against the top bit, and the error passes 90 ps and trips the loss-of-lock bound.

## 2 Attempts

The table records the first run and each design attempt on this row since. Every figure comes from the model fitted to the schematic blocks at the corner by the model bench.

| Attempt | Change | Run | Result |
|---|---|---|---|
| first run | none, the model as built, r fixed at the calibrated code | `signoff sim signoff/blare.toml model --corner typical --at vdd=0.665` on commit 4ec94aa | 38.1 ps at N = 18 (carries 151 to 152 and 135 to 136), 21.2 ps at N = 14, 19.8 ps at N = 16, no slip and no loss-of-lock flag |
| 1 | the logic re-estimates r after every carry, bounded by its step_bound register, and trims the offset in lock | the same command at every corner and supply end on commit 1e30a94 | typical 25.7 ps (0.665 V) and 23.4 ps (0.735 V), fast 15.6 and 19.5 ps, slow 91.2 ps with one loss-of-lock flag (0.665 V, N = 16, carry 127 to 128) and 108.7 ps with one flag (0.735 V, N = 18) |
| 2 | medium bank capacitors trimmed to binary steps at typical, bit 1 switch at two fins (doc/notes/dco-medium-weights.md) | `signoff sim signoff/blare.toml model --corner X` at typical, slow and fast on the trimmed bank | typical 17.6 ps (0.665 V) and 13.0 ps (0.735 V), met; slow 30.3 ps (0.665 V, N = 16) and 55.5 ps (0.735 V, N = 18); fast 27.9 and 30.9 ps at N = 16; no loss-of-lock flag and no slip in any run |

Since the second attempt the model bench also calibrates each ramp at 125 °C as well as at −40 °C, fits the TDC's rounded tip, runs the ramps with its noise sources on and runs the logic's tracking trim. These change no circuit, so they are no attempt. On the merged build (`signoff sim -j 1 signoff/blare.toml model --corner slow --at vdd=0.735`) the N = 18 ramp calibrated at 125 °C peaks at 108.5 ps and raises one loss-of-lock flag when a carry overshoots, and the one calibrated at −40 °C peaks at 53.3 ps; N = 14 and 16 stay below 9 ps except N = 14 from 125 °C at 47.1 ps. At fast and 0.665 V the worst is 27.9 ps. Typical stays met.

## 3 Fix

The fix lies in the DCO. The medium bank's steps must agree to a few percent along the codes that the ramp crosses, for example by trimming the unit sizes of bits 0 to 3 to a binary ratio or by making the medium bank unary or segmented, as the first-loop review proposed for its top bits. A logic that kept one r for each of the four carry positions modulo sixteen would also remove the error, at the cost of four registers and their estimates.
