# Settle bench at fast drops lock at the late tip code

## 1 Failure

In the CI run of 0a6c51e the settle bench at fast set the lock flag at cycle 26 and cleared it at cycle 38, with a loss-of-lock flag, no slip and the error at 0.95 ps, inside code 0. `signoff sim signoff/blare.toml settle --corner fast -j 1` on this branch, with the TDC words kept, repeated every figure of that run and printed 34 valid and 14 corrupt captures of 48 (1028 CPU-s, schematic with behavioural oscillator and divider).

## 2 Cause

The bench loaded the offset register with the smallest raw code of the TDC bench's gain ramp, 4 at fast. In the settle deck the late conversions read raw 4 down to 1.58 ps and raw 3 (Q3 alone) from 1.45 ps on, while the noiseless loop crept towards zero from the late side. The table gives the captures around the drop, from the TDC outputs read 0.4 of a period after REF and from the class that the logic showed for each.

| Cycle | Error (ps) | SIGN | Q | LAP, DONE | Raw | Class | Lock |
|---|---|---|---|---|---|---|---|
| 31 to 33 | 1.86 to 1.58 | 1 | 0x0018 | 0, 1 | 4 | valid, code 0 | 1 |
| 34 | 1.45 | 1 | 0x0008 | 0, 1 | 3 | corrupt | 1 |
| 35 to 37 | 1.33 to 1.08 | 1 | 0x0008 | 0, 1 | 3 | corrupt | 1 |
| 38 to 48 | 0.95 to −0.73 | 1 | 0x0008 | 0, 1 | 3 | corrupt | 0, loss flagged |

A raw code below the register is corrupt (Blare loop logic, section 5, rule 8), and the lock detector flags loss when none and corrupt captures make up missed_limit (4) of the last 16. The fourth corrupt capture, cycle 37, cleared the flag, which the bench reads on the next edge. Replaying the 48 words through blare.logic with the run's presets gives the same classes and flags loss on the same fourth corrupt capture. With register 3 the same words stay valid and lock holds.

The tracking trim did not step the register down because its windows must hold conversions of both signs, and every conversion of the run was late. Its four lower codes also equal the missed-conversion limit, so a burst of four lower codes within 16 edges flags loss no later than the trim could step. The model's temperature ramp met the same burst when it ran without noise (note "Temperature ramp calibrated at 125 °C", section 3).

The gain ramp misses raw 3 because its four conversions near zero fell at −2.9, −2.0, −1.0 and −0.1 ps at the TDC pins, three on the early side and one at the arbiter's zero, and none on the late side between −0.1 and 4.1 ps. The TDC bench's conversion deck, run once at fast from −1.3 to 3.4 ps in 0.25 ps steps outside any bench, read raw 4 at every late error up to 2.64 ps and raw 5 from 2.90 ps, with the arbiter's zero near −0.9 ps. The settle deck's own sweep (section 3) gives the table below. Its arbiter's zero lies near −1.9 ps, and the late side reads raw 3 from 1.4 to −0.5 ps before the rounded tip widens the pulse back to raw 4. The late tip therefore lies within a fraction of an LSB of the edge between raw 3 and 4 at fast, and the settle deck (Gear integration, FB from retime, 2 ps step) puts it below that edge where the TDC bench's deck puts it above. The closed loop's 2.5 ps attempt stopped on a short step 13 ps after the REF edge of the last raw-4 conversion.

The table gives the raw codes of the settle deck's sweep at fast, one conversion about every 0.39 ps.

| Error at the TDC pins (ps) | SIGN | Raw |
|---|---|---|
| 3.76 to 3.37 | 1 | 5 |
| 3.03 to 1.76 | 1 | 4 |
| 1.40 to −0.50 | 1 | 3 |
| −0.83 to −1.63 | 1 | 4 |
| −2.07 to −2.45 | 0 | 4 |
| −2.80 to −4.42 | 0 | 5 |

## 3 Fix

The bench now loads the register that the close-step trim would leave in its own deck. After the open-loop start it runs a second open-loop start of the same deck with the fine code raised so that FB passes REF by about 0.3 LSB a cycle, from 2 LSB late to 2 LSB early, and takes the smallest raw code of its converted captures, which must hold both signs. The register is the smaller of that code and the gain ramp's. The bench prints `sweep_smallest_raw` and `offset_register`, the counts of each capture class (`captures_valid`, `captures_saturated`, `captures_none`, `captures_corrupt`), and writes the word, raw code and class of every cycle to settle_errors.csv.

`signoff sim signoff/blare.toml settle --corner fast -j 1` on commit 7ffd67b loaded register 3 and locked: lock from cycle 27, no loss-of-lock flag, 48 valid captures and no other, phase step 18.96 ps, residual 4.21 ps, static error 0.16 ps, final error −2.48 ps, 1044 CPU-s. The sweep ran from 2.18 to −5.12 ps at −0.39 ps a cycle. Its 3 and 2.5 ps attempts stopped on a short step (at 4.27 and 17.07 ns), so the sweep and the closed loop ran at 2 ps. The closed loop then needed no rerun, and the bench stayed inside its 1200 CPU-s budget, where the run of the CI took 1701 CPU-s with two stopped closed-loop attempts. Raw 3 read code 0 from cycle 25 to 36. From −0.83 ps the late conversions read raw 4 again at the rounded tip, which is code +1 with register 3 and drives the phase on through the arbiter's zero, so the error crossed to the early side at cycle 41 and ended at −2.48 ps in early raw 4, code −1.

At slow the sweep found the gain ramp's own register of 10, and the bench locked with the figures of its earlier runs (note "Lock at every corner", section 3). Typical was not run with the sweep.

## 4 Logic

The logic would keep such a loop in lock if its tracking trim stepped before the detector flags loss. Two changes together would do it: a step down on lower codes of one sign when the window holds no conversion of the other sign, and a count of lower codes below missed_limit, for example two, so that the register steps before the fourth miss. The rule is the one set in Blare architecture, section 11, and neither change is made here. The trim's register is otherwise exposed to the same drop whenever the offset drifts down by a code in lock while the phase creeps from one side.
