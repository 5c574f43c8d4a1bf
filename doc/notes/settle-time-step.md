# Settle bench stops on a short step

## 1 Failures

With the divider fixed (Settle bench divider out of step with SPICE), the settle bench at typical stopped its closed loop with "timestep too small" three times, each while REF and FB rose within about 1.6 ps of each other and the arbiter resolved them. The bench then reran the whole closed loop at the next shorter step, and each rerun cost a whole run. The table gives the stops.

| Logic | Step | trtol | Stop of 172.7 ns | REF to FB | Rerun |
|---|---|---|---|---|---|
| before the fine-code modulator | 3 ps | 1 | 164.4 ns | 1.6 ps | 2.5 ps locked, 1,538 CPU-s for the bench run |
| with the fine-code modulator | 3 ps | 7 | 170.8 ns | 0.5 to 1 ps | 2.5 ps stopped |
| with the fine-code modulator | 2.5 ps | 7 | 148.4 ns | 0.5 ps | 2 ps, stopped by signoff's 40-minute time-out before its end |

The log of the first stop was overwritten by its rerun, so its cause line was lost. The bench now keeps such a log as NAME_stopped_STEPps.log. Both later logs read "cause unrecorded" with 1,414 Newton iterations at the last time point, about 13 ps after the two edges, so Newton failed at every step down to 3e-24 s rather than the truncation error estimate driving the step down.

## 2 Truncation tolerance

ngspice lowers the truncation error tolerance (trtol) from its default of 7 to 1 in any deck that holds XSPICE devices, and the settle deck holds its bridges, the divider and the co-simulated logic. The TDC, DCO and divider benches that fit the settle deck hold no XSPICE devices and run at 7. The settle deck now sets `xtrtol` to 7 before its run, so that its step control is that of the block benches. The first stopped deck, rerun by hand at 3 ps with this setting, ran to its end with no rejected time point (58,578 points, 570 CPU-s of analysis), and its errors followed the 2.5 ps run within 0.7 ps over all 49 cycles (19.96 against 19.29 ps in the first cycle, 1.85 against 1.58 ps in the last). The two later stops show that this does not remove the Newton failure.

## 3 Cause and fix

The Newton failure was reproduced on a cut deck of the TDC with the settle deck's pin loads and bridges, converting FB-to-REF offsets from −2 to +2 ps at a 3 ps step. It stopped 4 to 13 ps after REF and FB reached the TDC within 2 ps of each other, with 1,414 iterations at the last time point as in the settle logs, at trtol 1 and at 7. ngspice's default charge tolerance is tens of times the charge on a TDC node, so the truncation error estimate left the step at 3 ps over the arbiter's decision. With chgtol = 1e-16 the cut deck ran through at 3 ps, and its errors followed a 1 ps run within 0.16 ps (Time step of the whole-loop deck, sections 2 and 3). The settle deck now sets chgtol = 1e-16 beside trtol 7. The lock and inlock decks keep the default tolerance, because there the tighter one makes the transistor ring's simulated frequency wander (Time step of the whole-loop deck, section 3).

The settle bench at typical (`signoff sim signoff/blare.toml settle --corner typical -j 1`, schematic, beside two other bench runs on the shared machine) then ran both decks at 3 ps with no stop and no rerun. The table gives its figures.

| Figure | Value |
|---|---|
| locked | 1 |
| phase step | 20.02 ps |
| final error | −2.36 ps |
| residual | 4.52 ps |
| static error | 0.58 ps |
| lock flag set, settle cycle | 25, 10 |
| closed loop | 77,901 time points, 18,296 rejected, 530.6 CPU-s of analysis |
| cpu_s | 898.4, against the budget of 1,200 |

The CI run of 0a6c51e, which ended at 2 ps after two stops, printed residual 4.48 ps and static error 0.81 ps from a phase step of 19.17 ps. Its closed-loop deck, rerun by hand at 3 ps with chgtol = 1e-16, ran to its end (521 CPU-s of analysis), and its REF-to-FB errors differed from the 2 ps run by 1.64 ps in the first cycle, −0.38 ps in the last and 0.57 ps rms over 48 cycles. The same deck at 3 ps with the default tolerance, past its stop by a breakpoint (Time step of the whole-loop deck, section 4), differed by 1.1 ps rms. On the cut deck, which has no behavioural divider, both settings followed a 1 ps run within 0.2 ps, so the difference at the loop level most likely comes from the behavioural divider's bridges, each of which adds up to one time step of jitter. This was not isolated. Slow and fast were not rerun with this setting. A stop that still comes is rerun at the same step with a breakpoint 40 ps ahead of it (Time step of the whole-loop deck, section 4).
