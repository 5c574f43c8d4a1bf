# Circuit fault for the jitter row

The jitter row is judged on the model at typical and 0.70 V. In the CI run of 0a6c51e it gave 1.48 ps against the specification's 5 ps, most of it from the DCO's noise near the loop bandwidth, whose estimate is described in the note "DCO phase noise estimate". A planted circuit slip that this row catches must raise the figure past 5 ps while the model bench still runs to the end. No one-line slip in the DCO has been found that does, and the fault is not planted yet.

## 1 Sensitivity of the jitter

The jitter run of the model bench (262,144 cycles after 3,000, seed 1) was run again outside signoff on the fit of the CI run of 0a6c51e at typical (coarse 21, g = 0.1919, code 0 1.815 LSB wide, reference jitter 96.36 fs), with one input changed at a time. With the DCO coefficients of that run it gives 1.479 ps, as the run did. The rows for the slips of section 2 keep that fit and change only the DCO coefficients, by the ratios that the slip gave against the unchanged netlist. The table lists the figures. Each comes from the model, with the DCO noise an estimate from the schematic.

| Change to the model's inputs | Jitter (ps) |
|---|---|
| none | 1.48 |
| DCO thermal and flicker coefficients 1.61 and 1.60 times (enable footer of 9 fins, section 2) | 1.66 |
| DCO thermal and flicker coefficients 2.23 and 4.87 times (enable inverter pull-up on VSS, section 2) | 2.12 |
| both DCO coefficients 10 times | 3.32 |
| both DCO coefficients 30 times | 5.36 |
| thermal coefficient 100 times | 7.61 |
| flicker coefficient 100 times | 5.80 |
| reference jitter 1, 5 and 10 ps a REF edge | 1.32, 1.43, 2.33 |
| TDC step 2, 3 and 4 times, offsets and rounding kept in LSB | 2.56, 3.81, 5.02 |
| TDC step 3, 4, 5 and 6 times, offset pulses and rounding kept in ps | 2.78, 1.14, 4.09, 6.94 |
| fine step 0.15 and 0.10 times | 1.54, 237 |

The DCO noise must rise about thirty times (15 dB) to fail the row. The TDC and fine-step figures do not follow the size of the change. A longer step moves the offset pulse's fraction of an LSB, and with it the width of code 0, which sets the loop's gain in lock. A smaller fine step fails only where the fine range no longer reaches the lock point from the calibrated medium code, which depends on where that point falls within a medium step (3.2 to 4.8 fine codes from 32 in this fit, from the two fine-step runs). A fault built on either would catch the lock point of one tree, not the slip.

## 2 Slips tried in the DCO

Each slip was put in a copy of the single-wire netlists of commit a54ae05, and `blare.phase_noise.characterise` ran on it at coarse 21, medium 126 and fine 32, typical, 0.70 V and 25 °C, through the header of the CI run. Each run took 123 to 135 CPU-s. The first row is the unchanged netlist. The table lists the results.

| Slip | Frequency (GHz) | Thermal part at 1 MHz (dBc/Hz) | L(f) at 1 MHz (dBc/Hz) | 1/f³ corner (MHz) |
|---|---|---|---|---|
| none | 4.968 | −92.79 | −89.17 | 1.30 |
| enable footer N4 of dco_stage_enable with 9 fins for 96 | 4.458 | −90.72 | −87.11 | 1.29 |
| gate of N9, the pull-up of the enable inverter, on VSS for EN | 4.840 | −89.31 | −83.46 | 2.85 |
| EN pin of the first stage on VMID in the dco subcircuit | 4.868 | −92.59 | −89.18 | 1.19 |
| keeper N6 of dco_stage with 21 fins for 12 | 4.921 | −92.63 | −89.06 | 1.27 |

Four more slips stopped the estimate, which in the model bench is a failed run and no catch. With the footer at 6 fins, and with the first stage's nMOS gate on IN for IP, node N1 swung only 0.488 and 0.432 V in the pilot run, under the 0.49 V that the estimate needs. With the nMOS keeper N6 at 48 fins, kicks of 1 fC moved the ring's edges by 208 ps, more than a quarter cycle, and with the pMOS keeper N5 at 48 fins the kick transient stopped on a short time step at 11.3 ns. A keeper of 36 fins moved the estimate by about 0.2 dB.

The DCO is a full-swing inverter ring, and no current source, regulator or bias node lies in its signal path. Its thermal phase noise at a given frequency and supply falls with its power, and its flicker part with the area of the devices that switch its nodes, so a thirtyfold rise needs a ring that cannot reach 5 GHz across the banks' load. VMID reaches the ring only through the banks' bias resistors (12.4 kΩ and above) and coupling capacitors. Its 50 fF capacitor makes a pole near 3.5 GHz with the 910 Ω divider, above the 1 GHz where the estimate reads white noise, so a capacitor a thousand times smaller would leave the estimate unchanged. That slip was not run. The one slip that amplified noise, the enable inverter's pull-up on VSS, leaves ENB at a ratioed level on the gate of the 96-fin header, which raised the flicker part about five times through one edge of the twelve.

## 3 Fine bank

The fine bank's unit capacitor was also entered 100 and 1,000 times too small (1.55 aF and 0.155 aF for 0.155 fF in dco_fine), in clean clones of commit 44df09a, and `signoff sim signoff/blare.toml model --corner typical -j 1` ran on each. Both runs stopped before the jitter run: at 1.55 aF the measured g came out negative (−0.0048 at nominal supply), and at 0.155 aF the bit check found a bank bit that does not shorten the period at coarse 18. A stopped bench is no catch, so neither slip can be planted.

## 4 Open

The fault stays on the pending list. A circuit slip that fails the jitter row with a margin must raise the DCO noise about thirty times, or stretch the TDC's step and offset pulses together four to five times (section 1). It must also be checked at the lock point of the model bench's own run before it is planted.
