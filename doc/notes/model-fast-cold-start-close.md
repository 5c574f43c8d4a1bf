# Cold start at fast that ends in the close step

## 1 Failure

In the CI replica of commit c9de96f (clean clone, `.ci/run`), the model bench at fast, 0.735 V printed no lock_time, because its cold start at N = 14 ended in the failed state with failure no_conversion. Every other cold start of that run locked (N = 18 at fast 0.735 V in 4.04 µs, and every start at the other five supply ends). The run's own fit, replayed through blare/model_loop.py's cold start at −40 °C, fails the same way, and the starts at 125 °C lock.

The search ends on coarse 3 with medium 123. In the close step the code then sits at the TDC's top, 48, for about 400 reference cycles, and afterwards sweeps down through zero at about 0.55 LSB a cycle without slowing: 9, 8, 7, 7, 6, …, 1, 1, 1, −1, −1, … −11. The close step ends only after 32 valid captures in a row within 8 LSB of zero and one within 1 LSB. The sweep crosses the window of ±8 LSB in about 29 captures, so the run reached 24 and was cleared when the code passed −8, and the step ran out at its bound of 511 edges. The loop therefore carries a frequency error of about 1 MHz (three fine codes at fast) into the close step and removes it too slowly there.

## 2 Cause

The close step is marginal at this point, and either change of this build tips it. Replayed at −40 °C through blare/model_loop.py's cold start, the fit of the CI run of 6183e77 locks at N = 14 (1266 cycles), and the fit of c9de96f fails. The DCO bands of c9de96f with the TDC curve of 6183e77 fail, and so do the DCO bands of 6183e77 with the TDC curve of c9de96f, while N = 16 and 18 lock in all four. The DCO bands moved with the fine cell of doc/notes/dco-fine-step-wire.md, which adds about 30 fF of open-unit load to the ring (the search for N = 14 now ends on coarse 3 against 2), and with the model's medium bits set from the carries nearest the lock code. The TDC curve moved with the shared offset delay, which narrowed code 0 at fast from 3.05 to 0.62 LSB. The replay script was run outside the repository and is not committed.

## 3 Next

Give the close step the integral gain to remove a medium step's residue within its bound or end the medium search closer to the target.

A first try doubled the close step's integral gain at reset (ki_start 640 against 320). Replayed on the fits of the CI replica of c9de96f at every supply end, at −40 and 125 °C and N = 14, 16 and 18, all 36 cold starts then locked, the slowest in 1528 reference cycles (4.89 µs) against 1588 before (5.08 µs, fast 0.735 V at 125 °C). Two cocotb cases of the sequencer then failed on their scripted trajectories (sixteen_divider_phases_after_restart and trim_one_code_high_steps_down), and the change was withdrawn until they are understood.

