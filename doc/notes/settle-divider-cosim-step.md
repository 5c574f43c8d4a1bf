# Settle bench divider out of step with SPICE

## 1 Failure

The first closed-loop run of the settle bench at typical, after the divider's new restart, logged "XSPICE time is behind vtime" from the behavioural divider, and the bench went on to retry at a shorter step (Settle bench after the divider's new restart). The log check did not know the message, so a run that logged it and ended would have been judged on a divider out of step with the circuit.

## 2 Cause

The behavioural divider was a Verilog model compiled with timing (Verilator `--timing`), co-simulated through d_cosim with a delay of 1 ps, and it held its own TC delays of 24 to 68 ps and a PH delay of 20 ps. d_cosim runs its co-simulation only when SPICE has accepted a time step. When the Verilog delay ended inside that step, d_cosim stopped the co-simulation at the delayed event and set a breakpoint just after it, so SPICE took the accepted step back and solved again to that point. The delayed TC edge falls about 50 ps into each TDC conversion, where steps are often rejected. A retried step that then ended at or before the co-simulation's time gave the message, and since neither d_cosim nor Verilator can roll back, the divider and the circuit lost step. A shorter maximum step does not remove the cut-backs, which follow the Verilog delays, and it costs more time points.

## 3 Fix

The divider model now has no delays and is compiled without timing, so its outputs change only on its inputs (CKP, REF and RSTB through an adc_bridge). The d_cosim delay is 4 ps, longer than the largest step of 3 ps. d_cosim then always schedules an output at the input event plus that delay and never takes an accepted step back. The rest of the delay sits in XSPICE d_buffer gates after the model, with explicit rise and fall delays. The TC buffer takes the delays that the divider's block bench measures at the corner, less the input bridge (1 ps), d_cosim (4 ps) and the midpoint of the output ramp, and the PH buffers bring PH to 20 ps after the clock edge. The bench fails if a buffer delay would not be positive.

The simulation-log check (blare.simlog) now voids a run whose log holds "behind vtime", "event is in the past" or "impossible delay", the three messages with which d_cosim reports a co-simulation out of step. This applies to every bench that reads its logs through it, including the lock and inlock benches.

A stand-alone deck with a pulse clock at 5 GHz, REF at 312.5 MHz and TC buffer delays of 10 and 35 ps gave TC every 16 clock edges, 23.1 to 26.1 ps after the clock's rising edge and 48.1 to 51.1 ps after it for the fall, and PH read count 0 at every REF edge once the divider had restarted. The spread of 3 ps is the input bridge, which sees a crossing at the first time point after it.
