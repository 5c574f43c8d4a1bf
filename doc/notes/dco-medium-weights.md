# DCO medium bank weights

The medium bank is an 8-bit binary bank of switched capacitor pairs. The logic takes one mean medium step, r fine codes, back out of its integrator at every medium carry, so every carry step must equal the mean step to a few percent. Otherwise a carry leaves a frequency error that the loop has to integrate away, and the temperature ramp of the model missed its 25 ps peak phase error at carries across multiples of eight and at 127 to 128.

## 1 Cause

A bit's period step is not proportional to its capacitor. An open switch leaves each capacitor in series with its inner node's wire and junction capacitance, and a closed switch adds its on-resistance in series with the pair. The wire is a fixed 0.15 fF, and the switch fins were not in proportion to the capacitors (bit 1 had one fin for 0.729 fF, bit 0 one fin for 0.414 fF, the upper bits one fin for about 0.63 fF). Bit 1 therefore came out 4 % light at typical and 7 % light at slow, bit 0 was 1.5 to 4.5 % heavy, and bit 3 1 to 1.6 % heavy. Bit 3 against bits 0 to 2 gave a carry step of 1.20 mean steps at 119 to 120 at typical 0.735 V and 1.17 at fast, and bit 7 against bits 0 to 6 gave 1.16 to 1.21 at 127 to 128 at typical and 1.49 at slow.

## 2 Fix

Each capacitor was trimmed from the measured steps so that bit k moves the period by 2^k mean steps at typical, 0.665 V. The bit 1 switch has two fins, since with one it came out light at every corner (7 % at slow). With two it is 5 % heavy at slow. The table lists the values that changed. Every value is scaled by cap_scale as before.

| Bit | Capacitor before | Capacitor after | Switch fins before | Switch fins after |
|---|---|---|---|---|
| 0 | 0.414 fF | 0.408 fF | 1 | 1 |
| 1 | 0.729 fF | 0.715 fF | 1 | 2 |
| 2 | 1.347 fF | 1.367 fF | 2 | 2 |
| 3 | 2.61 fF | 2.584 fF | 4 | 4 |
| 4 | 4.974 fF | 4.994 fF | 8 | 8 |
| 7 | 38.92 fF | 38.87 fF | 62 | 62 |

Bits 5 and 6 are unchanged. A second version gave every switch the fin share of bit 0 (about 0.41 fF a fin, 1, 2, 3, 6, 12, 24, 48 and 95 fins). It moved the typical bits by up to 3.6 % and made the slow carry at 191 to 192 worse (1.66 mean steps), so it was dropped.

## 3 Measured steps

The steps were measured on the schematic netlists (the single-wire build, identical for the trimmed bank to that of commit 38095f8) with step decks written by simulate() of the dco bench, under headers that load the corner's models, temperature, supply, res_scale and cap_scale as signoff does. For each condition a sweep of the coarse codes at mid medium and fine code picked the coarse code nearest 5 GHz (the lock point's code was given for typical at 0.665 V), five medium codes gave the medium code of 5 GHz by interpolation in period, and one deck of 12 cycles a point, with one time step for every point, measured the period at each code. A bit's step is the period change when that bit alone is set at the lock code. The mean step is the period change from medium code 0 to 255 divided by 255. The script that wrote these decks was run outside the repository and is not committed.

The table gives each bit's step in units of 2^k mean steps, so a binary bank reads 1.000 in every column.

| Condition | Coarse, lock code | Mean step | Version | Bit 0 | Bit 1 | Bit 2 | Bit 3 | Bit 4 | Bit 5 | Bit 6 | Bit 7 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 0.665 V, 25 °C | 23, 113 | 0.670 ps | before | 1.016 | 0.961 | 0.984 | 1.011 | 0.996 | 0.999 | 1.000 % | 1.003 % |
| | | | after | 0.997 | 1.001 | 0.998 | 1.001 | 0.999 | 0.999 | 1.000 % | 1.001 % |
| tt, 0.735 V, 25 °C | 20, 124 | 0.591 ps | before | 1.012 | 0.965 | 0.986 | 1.011 | 0.995 | 0.998 | 1.000 % | 1.001 % |
| | | | after | 0.994 | 0.994 | 1.001 | 1.001 | 0.999 | 0.998 | 1.000 % | 0.999 % |
| ss, 0.665 V, 125 °C | 28, 129 | 1.10 ps | before | 1.046 | 0.930 | 0.978 | 1.016 | 1.013 | 1.026 | 1.033 % | 1.003 % |
| | | | after | 1.026 | 1.051 | 0.988 | 1.006 | 1.014 | 1.023 | 1.028 % | 1.001 % |
| ff, 0.735 V, −40 °C | 7, 122 | 0.347 ps | before | 1.010 | 0.987 | 0.994 | 1.016 | 0.996 | 0.999 | 1.002 % | 0.998 % |
| | | | after | 0.993 | 0.979 | 1.011 | 1.007 | 1.001 | 1.000 | 1.002 % | 0.997 % |

The carry steps nearest each lock code are given in mean steps in the next table. The first runs at typical 0.665 V and at slow measured only the carries listed for them.

| Condition | Version | Carry steps in mean steps |
|---|---|---|
| tt, 0.665 V | before | 111 to 112: 0.97, 127 to 128: 1.21 |
| | after | 63 to 64: 1.04, 95 to 96: 0.99, 111 to 112: 0.99, 113 to 114: 1.00, 115 to 116: 0.99, 119 to 120: 1.02, 127 to 128: 0.95 |
| tt, 0.735 V | before | 63 to 64: 1.10, 95 to 96: 1.04, 111 to 112: 0.94, 119 to 120: 1.20, 121 to 122: 0.92, 123 to 124: 1.00, 127 to 128: 1.16 |
| | after | 63 to 64: 1.04, 95 to 96: 0.97, 111 to 112: 0.98, 119 to 120: 1.03, 121 to 122: 0.99, 123 to 124: 1.02, 127 to 128: 0.93 |
| ss, 0.665 V | before | 127 to 128: 1.49 |
| | after | 127 to 128: 1.11, 129 to 130: 1.07, 131 to 132: 0.82, 135 to 136: 0.96, 143 to 144: 1.07, 159 to 160: 1.30, 191 to 192: 1.12 |
| ff, 0.735 V | before | 63 to 64: 1.05, 95 to 96: 0.92, 111 to 112: 0.85, 119 to 120: 1.17, 121 to 122: 0.96, 123 to 124: 1.00, 127 to 128: 1.04 |
| | after | 63 to 64: 1.05, 95 to 96: 0.92, 111 to 112: 0.96, 119 to 120: 1.06, 121 to 122: 0.97, 123 to 124: 1.10, 127 to 128: 0.87 |

At typical every bit is binary within 0.6 % and every carry within 7 % at both supply ends. At fast the bits are within 2.1 % and the carries within 13 %. At slow the bits are within 5.1 % and the carry at 127 to 128 fell from 1.49 to 1.11 mean steps, but 131 to 132 (0.82) and 159 to 160 (1.30) remain. At slow the bits whose switches carry the least capacitance a fin (bits 0 and 1) come out heavy and bit 2, with the most, comes out light, so the residue follows the switch on-resistance. It cannot be trimmed out with capacitors alone without undoing typical.

## 4 DCO bench after the change

The bench was rerun with `signoff sim signoff/blare.toml dco --corner X` at typical, slow and fast on the schematic of commit 38095f8. The table lists its figures, with the medium span measured at the coarse code nearest 4.375 GHz.

| Corner, temperature | fmin | fmax | Band overlap | Medium step | r | Span up | Span down |
|---|---|---|---|---|---|---|---|
| typical, −40 °C | 2.134 GHz | 34.31 GHz | 1490.9 % | 14.99 MHz | 21.68 | 50.07 % | 25.15 % |
| typical, 125 °C | 1.870 GHz | 30.66 GHz | 1493.5 % | 16.56 MHz | 21.45 | 58.95 % | 27.20 % |
| slow, −40 °C | 1.321 GHz | 26.54 GHz | 1493.3 % | 24.21 MHz | 20.76 | 119.3 % | 35.12 % |
| slow, 125 °C | 1.159 GHz | 23.82 GHz | 1496.0 % | 26.60 MHz | 20.85 | 157.8 % | 37.48 % |
| fast, −40 °C | 3.526 GHz | 42.76 GHz | 1485.5 % | 8.790 MHz | 22.58 | 24.48 % | 16.60 % |
| fast, 125 °C | 3.087 GHz | 38.06 GHz | 1491.2 % | 9.982 MHz | 22.05 | 28.26 % | 18.27 % |

The rows dco_fmin, dco_fmax and dco_band_overlap are met at every corner and both temperatures. The medium span barely moves, since the trimmed capacitors change the bank's total capacitance by less than 0.1 %. At fast, −40 °C it is still +24.5 % and −16.6 %, short of the plan's ±20 % on the downward side as before.

## 5 Temperature ramp with the trimmed bank

The model bench was rerun on the trimmed bank after branch `model` had been merged (commit c1fc1b6), with `signoff sim signoff/blare.toml model --corner slow --at vdd=0.665` and the same command at typical. The figures come from the model fitted to the schematic blocks at the corner. The table compares them with the runs on commit 1e30a94 recorded in the model's results.

| Corner, VDD | Bank | Ramp peak error, N = 14, 16, 18 | Slips | Loss-of-lock flags | CPU |
|---|---|---|---|---|---|
| slow, 0.665 V | before | 32.4, 91.2, 43.5 ps | 0 | 1 | 502 s |
| | after | 6.7, 30.3, 6.9 ps | 0 | 0 | 650 s |
| typical, 0.665 V | before | 19.4, 22.8, 25.7 ps | 0 | 0 | 443 s |
| | after | 9.9, 17.6, 9.7 ps | 0 | 0 | 608 s |

At typical the peak error falls to 17.6 ps and meets the specification's 25 ps. At slow the loss-of-lock flag is gone and two of the three divider settings fall far inside the specification's 25 ps, but N = 16 still reaches 30.3 ps. The bandwidth moved to 11.2 MHz at typical (8.08 MHz before) and 10.7 MHz at slow (3.88 MHz before), so its row is missed in both runs. The slow carries left in section 3 (131 to 132 and 159 to 160) are the likely source of the 30.3 ps, which this run does not show directly.
