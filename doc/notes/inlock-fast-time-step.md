# Time step of the whole-loop deck at fast

The first inlock run at fast (ff, 0.735 V, −40 °C) stopped in its third open-loop start of the whole transistor deck, with the loop open and the fine code at 29. Gear integration at 3 ps and at 2.5 ps both stopped with "timestep too small, cause unrecorded" at 4.78 ns, 0.68 ns after the second REF edge, while the TDC converted. The log warned of a singular matrix at the fine bank input F34 a few times before the stop. The second start of the same run had also needed the 2.5 ps rerun.

The same deck was then run by hand to 7 ns in two ways. Trapezoidal integration at 2.5 ps stopped at 1.57 ns. Gear integration at 2 ps ran through 7 ns in 65 CPU-s.

The whole-loop deck then tried a third step of 2 ps after 3 ps and 2.5 ps, with a line on stderr at each rerun.

The second inlock run at fast then failed in another way. Its four open-loop starts ran at 3, 2.5, 2 and 2.5 ps and never came within 1.5 fine codes of 5 GHz. The table gives the starts.

| Start | Step | Medium, fine | DCO |
|---|---|---|---|
| probe0 | 3 ps | 122, 36 | 4.990135 GHz |
| probe1 | 2.5 ps | 123, 39 | 5.003646 GHz |
| probe2 | 2 ps | 123, 29 | 5.003182 GHz |
| probe3 | 2.5 ps | 123, 21 | 4.996810 GHz |

The two starts at 2.5 ps are 6.84 MHz apart for 18 codes, which is the fine gain of 0.38 MHz a code. The start at 2 ps reads 3.3 MHz (0.07 %, about 9 fine codes) above the line through them, so the simulated ring frequency moves with the step, and a trim made at one step does not hold at another. A run that needs a shorter step therefore keeps it for every later run of the same bench, and the inlock bench took 2 ps from the start at ff. The settle bench keeps the step too, although its behavioural oscillator does not depend on it.

## Cause

The collapse at fast is a Newton failure at a TDC edge, which the truncation error estimate lets the step cross at the 3 ps limit, because ngspice's default charge tolerance is tens of times the charge on a TDC node (Time step of the whole-loop deck, sections 2 and 3). The open-loop start of the CI run of 0a6c51e stopped at 3 ps 9 ps after FB reached the TDC. With chgtol = 1e-16 it ran through at 3 ps in 194 CPU-s, but the ring's simulated frequency then wandered by ±1.5 MHz over 2 ns windows and the start failed its drift bound. The inlock bench therefore keeps the 2 ps step at ff. A stop at 2 ps is now first rerun at 2 ps with a breakpoint ahead of it (Time step of the whole-loop deck, section 4).

The inlock bench at fast then ran at 2 ps with no stop and printed the figures of the CI run of 0a6c51e (count_ok 1, sign_ok 1, spur −62.32 dBc, model_error 3.74 %) with cpu_s = 575.8, within the budget of 900, beside up to two other bench runs on the shared machine. Its open-loop start took 113 CPU-s of analysis and its closed loop 279 CPU-s.

## Budget

Every whole-deck run at fast takes the 2 ps step, so a 20.8 ns open-loop start costs about 38,000 Newton iterations and the 51 ns closed-loop run about 91,000. Since the settled start (doc/notes/inlock-dco-start-drift.md), the first code correction comes from the settled DCO alone, and a fine correction within the medium code is applied without a second start. The run at fast then took one start instead of two, 129,000 iterations of the whole deck instead of about 167,000. It printed cpu_s = 979, against the budget of 900, on a machine that ran the same iterations 1.3 to 1.5 times slower than before (the open-loop starts at slow, against a run of the bench before this change) (976 CPU-s with two starts). The later run in the section above, on a less busy machine, printed cpu_s = 575.8. The characterisation in the same run took 127 CPU-s for the TDC ramp, one simulation at a time, and 15 CPU-s for the pin loads.
