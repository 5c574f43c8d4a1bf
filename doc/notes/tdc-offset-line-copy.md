# Offset delay built as a copy of the line

## 1 Failure

The offset delay of the pulse generator was one inverter charging 12.4 fF from four pMOS fins. Its delay did not follow the step of the line across the corners, so the offset pulse measured 6.99, 10.15 and 3.70 LSB at typical, slow and fast, and with doubled wire loads (note "First run with doubled wire loads") only 5.20, 8.20 and 2.15 LSB. At typical and fast with doubled wires the narrowest pulse no longer survived the first lap, conversions next to the arbiter's zero read no sampler set with DONE high, and the tdc bench stopped.

A probe deck of the whole TDC behind the bench's REF and FB drivers timed the edge-latch outputs A and B, the start node SB, the stop node CB, STOP and the pulse PX. At the inputs of the pulse generator the two signs are symmetric: the pulse width is within 0.1 ps of the same value for either input leading by the same time. Why only early conversions near zero failed was not isolated. The pulses near zero were short at every corner with doubled wires, and the arbiter's decision point lies about 2 ps of B leading A away from the tip (section 4), so the two signs see different parts of the V next to zero.

## 2 Fix

The delay from CB to STOP is now a copy of the line: four stages of tdc_stage sizing (4-fin nMOS and 8-fin pMOS, then 6-fin nMOS and 8-fin pMOS, 0.84 fF on each node) and a last inverter of the first kind that drives STOP. The offset then scales with the gate delay of the line, as the step and the shortest pulse that the line carries do, and it gains the doubled wire load as the line does. The path stays shared by both signs, because CB falls on the later of the two edges whichever input it is.

In the probe deck the delay from CB to STOP measured the following, with single and doubled wires.

| Corner  | Single wires | Double wires | Previous inverter, double |
|---------|--------------|--------------|---------------------------|
| typical | 38.6 ps      | 41.8 ps      | 34.1 ps                   |
| slow    | 57.4 ps      | 62.8 ps      | -                         |
| fast    | 27.0 ps      | 27.9 ps      | 18.9 ps                   |

## 3 Runs

The tdc bench ran at each corner with single wires (`signoff sim signoff/blare.toml tdc --corner X -j 1`). The table gives its figures. At slow and fast the bench stopped on one backward code, so those two runs printed no figures, and theirs were read back from the runs' own waveforms with the bench's capture and decoder. The offset pulse of each sign is the bench's average of raw + 1/2 − |e|/step over one sign.

| Figure                   | typical | slow    | fast    |
|--------------------------|---------|---------|---------|
| step_ps                  | 2.278   | 3.360   | 1.452   |
| offset_code              | 8       | 8       | 7       |
| offset pulse, late (LSB) | 8.47    | 8.47    | 7.33    |
| offset pulse, early (LSB)| 8.25    | 8.31    | 7.44    |
| zero_code_lsb            | 2.84    | -       | -       |
| dnl_lsb                  | 1.84    | -       | -       |
| invalid_conversions      | 0       | 0       | 0       |
| backward_codes           | 0       | 1       | 1       |
| CPU seconds              | 1109    | about 1100 | about 1150 |

The same runs with doubled wires (`-D wires=double`) printed the following.

| Figure                   | typical | slow    | fast    |
|--------------------------|---------|---------|---------|
| step_ps                  | 2.464   | 3.610   | 1.650   |
| offset_code              | 7       | 7       | 7       |
| offset pulse, late (LSB) | 7.03    | 7.16    | 6.98    |
| offset pulse, early (LSB)| 6.89    | 6.92    | 6.83    |
| zero_code_lsb            | 2.78    | 1.65    | 3.10    |
| dnl_lsb                  | 1.78    | 0.84    | 2.10    |
| invalid_conversions      | 1       | 0       | 2       |
| missing_codes            | 1       | 0       | 1       |
| backward_codes           | 0       | 0       | 0       |
| CPU seconds              | 1016    | 1005    | 1055    |

Every conversion near zero error is now valid with doubled wires, on both signs and at every corner. The invalid ones lie elsewhere on the early side: at typical −17.88 ps, between raw 13 and 14, and at fast −11.42 ps (raw 13 to 14) and −47.20 ps (raw 35 to 36, third lap). Each read no sampler set with DONE high, so the pulse died where the sampler behind it had already been cleared and the next one was never set. The neighbouring errors read valid codes, so this is a fault of the line and samplers at doubled wire load rather than of the offset path, and it is open.

The offset pulse now spans 7.3 to 8.5 LSB over the corners, where it spanned 3.7 to 10.2 LSB, and the two signs differ by 0.2 LSB or less, where they differed by 0.8 to 1.2 LSB.

## 4 Backward code next to the arbiter's zero

At slow and fast a late conversion just past the arbiter's zero read one code above the late conversions after it (slow: raw 9 at −1.83 ps, raw 8 at −1.16 and 0.18 ps, raw 9 from 0.83 ps; fast: raw 8 at −0.80 ps, raw 7 at −0.08 and 0.06 ps, raw 8 from 0.91 ps). The narrowest pulse, the tip of the V, lies 1 to 1.6 ps of input error after the arbiter's decision point in the runs at all three corners. Between the two the late side's pulse still narrows as the error grows, so where a code edge falls within that interval the code runs back. The previous design has the same skew, and its runs at these corners passed only because no code edge fell there. The probe deck at typical, with single wires and conversions 0.5 ps apart, showed the cause in the arbiter. With four fins of dummy load on G1 the sign turned late while B still led A by 1.67 to 2.25 ps at the pulse generator, where the pulse is 0.35 to 0.65 ps wider than at its tip (equal A and B edges). With one fin the decision moved 1 ps further from the tip, and with eight fins it fell between A leading by 0.03 and 0.6 ps, where the width differs from the tip's by less than 0.05 ps. N38 now has eight fins.

The three single-wire runs were then repeated (`signoff sim signoff/blare.toml tdc --corner X -j 1`) with eight fins. Every conversion was valid and no code ran back. The doubled-wire runs of section 3 were made before the change and were not repeated.

| Figure                   | typical | slow    | fast    |
|--------------------------|---------|---------|---------|
| step_ps                  | 2.278   | 3.309   | 1.495   |
| offset_code              | 8       | 8       | 7       |
| offset pulse, late (LSB) | 8.15    | 8.42    | 7.58    |
| offset pulse, early (LSB)| 7.99    | 8.19    | 7.68    |
| zero_code_lsb            | 2.35    | 0.60    | 0.62    |
| dnl_lsb                  | 1.35    | 0.82    | 1.00    |
| missing_codes            | 0       | 0       | 1       |
| invalid_conversions      | 0       | 0       | 0       |
| backward_codes           | 0       | 0       | 0       |
| CPU seconds              | 935     | 915     | 955     |

Code 0 is still an accident of each corner, 0.6 LSB at slow and fast and 2.35 LSB at typical, so the DNL at typical is code 0 itself. The fast run missed code +2 (raw 9) between conversions at 2.60 and 3.51 ps, 0.6 LSB apart, so that code is narrower than the ramp's spacing there. A fractional trim of the offset pulse is needed to hold code 0 near one LSB and is not built.

## 5 Rounded tip

The tip of the pulse-width V is still rounded by about 2 ps at typical with doubled wires, close to one LSB. The probe separated three parts of it. The start node falls 1.0 ps earlier when both edges arrive together, because both pull-downs of its NOR conduct. The stop node falls 0.9 ps later, because both devices of each series stack turn on at once. The final NOR adds 0.35 ps. Footers of four or six fins under the start and stop pull-downs, tried to limit the current that a second input adds, left the rounding unchanged within 0.1 ps, because the effect follows the edge rate of A and B rather than the pull-down strength. The rounding therefore stays open.
