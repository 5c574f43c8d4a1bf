# Loop bandwidth set by the zero-code width

The model's bandwidth and peaking miss the specification's 3 to 8 MHz and 2 dB at some corners. The linear loop at the mean TDC slope gives 4.2 to 4.4 MHz and about 1.06 dB at every corner, so the misses come from the TDC's code around zero, not from the gains that the sequencer sets.

## 1 Cause

The offset pulses of a late and an early FB edge are not whole numbers of LSB and differ by 0.5 to 1.5 LSB. In the sharp-V fits of the first three refits the offset trim set the register to the smaller pulse's floor, so code 0 was as wide as the distance from that pulse to the next whole LSB, 0.07 to 0.37 LSB in the fitted curves. The circuit's rounded tip makes it 1.2 to 3.4 LSB wide instead (the fourth refit and the first attempt). With the small noise in lock the error then dithers across a narrow dead band, and the small-signal gain of the TDC is set by that band and by the noise rather than by the mean slope. A band near a tenth of an LSB gives a gain of several times the mean slope (11.9 MHz at slow and 0.735 V), while at slow and 0.665 V the loop limit-cycles across the band and peaks at 2.6 dB. This is the effect that review C2 and finding L11 describe.

## 2 Refits and attempts

The table records each change made on these rows. Every figure comes from the model fitted to the schematic blocks at the corner by the model bench, with the DCO noise at the plan's budget. The first four changes refit the model's TDC and change no circuit or logic, so they are not attempts on the rows. The fifth changes the logic and is the first design attempt.

| Change | Kind | Run | Result |
|---|---|---|---|
| one offset pulse for both signs, eight conversions | model refit | typical, 0.665 V, commit 4ec94aa | 5.46 MHz, 1.48 dB, zero code 0.35 LSB, but no single offset explained the codes (misfit 0.2 to 0.4 LSB) |
| an offset pulse for each sign and the arbiter's zero, six conversions 0.35 LSB apart across zero | model refit | slow at both supply ends, commit de2e577 | 1.65 MHz and 2.59 dB (0.665 V, zero code 0.90 LSB), 13.2 MHz and 0.70 dB (0.735 V, 0.26 LSB) |
| eleven conversions 0.2 LSB apart across zero | model refit | every corner and supply end, commit 1e30a94 | from 3.88 MHz (slow, 0.665 V, 2.58 dB) to 11.92 MHz (slow, 0.735 V); typical 8.08 and 8.36 MHz; fast 7.08 and 6.41 MHz |
| the rounded tip fitted from conversions placed by bisection (note "TDC fit near zero error"), with the logic's one-shot trim and integer fine code, judged at four lock points a quarter of a fine code apart and two seeds | model refit | slow, 0.735 V, commit 6adbb02 | code 0 of 1.41 LSB at −40 °C and 2.40 LSB at 125 °C; 0.46 to 8.42 MHz and 0.36 to 7.00 dB over the eight points |
| the logic's fine-code sigma-delta modulator | design attempt 1 | slow, 0.735 V, commit 79d2bc1 | 1.28 to 1.43 MHz and 2.78 to 3.18 dB over the eight points, against 5.16 MHz and 0.93 dB for the linear loop at the mean slope |

The fourth refit shows the quantised proportional path: with an integer fine code the small-signal gain follows where the lock point falls within a fine code. The modulator removes that spread, and what is left is the gain of a code 0 that is 1.4 to 2.4 LSB wide in the circuit, not the 0.07 to 0.37 LSB of the sharp-V fit. With about half an LSB of phase error in lock, a two-LSB code 0 passes only a small part of the mean slope, so the bandwidth falls to about a quarter of the linear loop's and the loop peaks at about 3 dB.

Between the second and third refits the fitted zero code at slow and 0.665 V moved from 0.90 to 0.07 LSB, because the late pulse lies within a few hundredths of an LSB of a whole number there and the floor of the register flips. The figure is therefore as uncertain as the fraction of the pulse.

## 3 Fix

The fix lies in the TDC and the logic, and the modulator leaves the rows missed. An offset delay built from line stages, as finding L11 asks, holds the fraction of both pulses over PVT, and matched late and early paths make the two pulses equal. A zero code of about one LSB and a little dither in lock, or a trim that centres the register between the two pulses, would bring the small-signal gain back to the mean slope.

Holding code 0 near one LSB at every corner and temperature, with an offset path shared by both signs and a fractional trim of the offset pulse (Review of the self-calibrating loop, finding M11; Blare architecture, section 11), is the fix that these runs point to, and the second attempt.
