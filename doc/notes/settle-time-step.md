# Settle bench stop on a short step

## 1 Failure

With the divider fixed (Settle bench divider out of step with SPICE), the settle bench at typical ran its closed loop at a 3 ps maximum step and stopped with "timestep too small" at 164.4 ns of 172.7 ns, in the tail of the run. The loop then held FB within 1.6 ps of REF, and the stop came 5 ps after both edges had risen, while the arbiter resolved them. The bench reran the whole closed loop at 2.5 ps, which locked (70,157 accepted and 25 rejected time points, 685 CPU-s of analysis), but the rerun took the run to 1,538 CPU-s against its budget of 1,200. The log of the stopped run was overwritten by the rerun, so its cause line was lost. The bench now keeps such a log as NAME_stopped_STEPps.log.

## 2 Cause

ngspice lowers the truncation error tolerance (trtol) from its default of 7 to 1 in any deck that holds XSPICE devices, and the settle deck holds its bridges, the divider and the co-simulated logic. The note Time step of the whole-loop deck records the same kind of stop in the lock deck, where the truncation error estimate drives the step down while the arbiter resolves two edges a few picoseconds apart. The TDC, DCO and divider benches that fit the settle deck hold no XSPICE devices and run at 7.

## 3 Fix

The settle deck sets `xtrtol` to 7 before its run, so that its step control is that of the block benches. The stopped deck, rerun by hand at 3 ps with this setting, ran to its end with no rejected time point (58,578 points, 570 CPU-s of analysis). Its errors followed the 2.5 ps run within 0.7 ps over all 49 cycles, from 19.96 against 19.29 ps in the first cycle to 1.85 against 1.58 ps in the last. The retry at 2.5 and 2 ps is kept for a stop that still occurs. The lock and inlock decks were not changed.
