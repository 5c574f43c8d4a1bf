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

## 3 Open

The Newton failures came when the loop held FB within about 1 ps of REF, and the shorter step of 2.5 ps moved the stop earlier rather than removing it. Its cause inside the TDC is not known. The lock and inlock decks hold the same TDC and were not rerun with the modulator.
