# Cold start at fast that ends in the close step

## 1 Failure

In the CI replica of commit c9de96f (clean clone, `.ci/run`), the model bench at fast, 0.735 V printed no lock_time, because its cold start at N = 14 ended in the failed state with failure no_conversion. Every other cold start of that run locked (N = 18 at fast 0.735 V in 4.04 µs, and every start at the other five supply ends). The run's own fit, replayed through blare/model_loop.py's cold start at −40 °C, fails the same way, and the starts at 125 °C lock.

The search ends on coarse 3 with medium 123. In the close step the code then sits at the TDC's top, 48, for about 400 reference cycles, and afterwards sweeps down through zero at about 0.55 LSB a cycle without slowing: 9, 8, 7, 7, 6, …, 1, 1, 1, −1, −1, … −11. The close step ends only after 32 valid captures in a row within 8 LSB of zero and one within 1 LSB. The sweep crosses the window of ±8 LSB in about 29 captures, so the run reached 24 and was cleared when the code passed −8, and the step ran out at its bound of 511 edges. The loop therefore carries a frequency error of about 1 MHz (three fine codes at fast) into the close step and removes it too slowly there.

## 2 Cause

The close step is marginal at this point, and either change of this build tips it. Replayed at −40 °C through blare/model_loop.py's cold start, the fit of the CI run of 6183e77 locks at N = 14 (1266 cycles), and the fit of c9de96f fails. The DCO bands of c9de96f with the TDC curve of 6183e77 fail, and so do the DCO bands of 6183e77 with the TDC curve of c9de96f, while N = 16 and 18 lock in all four. The DCO bands moved with the fine cell of doc/notes/dco-fine-step-wire.md, which adds about 30 fF of open-unit load to the ring (the search for N = 14 now ends on coarse 3 against 2), and with the model's medium bits set from the carries nearest the lock code. The TDC curve moved with the shared offset delay, which narrowed code 0 at fast from 3.05 to 0.62 LSB. The replay script was run outside the repository and is not committed.

## 3 Fix

The close step's bound is now 1023 CKR edges instead of 511 (rtl/blare_sequencer.sv and blare/logic.py), so the close step has time to pull in a medium step's residue. Replayed on the fits of the CI replica of c9de96f, all 36 cold starts lock (every supply end, −40 and 125 °C, N = 14, 16 and 18), and the start that failed locks in 1470 cycles (4.70 µs). The slowest start of the 36 takes 1588 cycles (5.08 µs, fast 0.735 V, 125 °C, N = 14), more than the 5 µs of lock_time, at a temperature that the model bench does not start at. A sequencer that fails in the close step now takes 512 edges longer to say so. The cocotb case of captures that never become valid now counts CLOSE_BOUND + 1 edges in the close step. The model bench at fast 0.735 V (`signoff sim signoff/blare.toml model --corner fast --at vdd=0.735 -j 1`) then locked both cold starts, N = 14 in 4.70 µs and N = 18 in 4.04 µs, in 720 CPU-s beside other work, and the logic bench gave 0 failures.

Earlier, a try at doubling the close step's integral gain at reset (ki_start 640 against 320) also locked all 36 replayed starts, the slowest in 1528 cycles (4.89 µs). Two cocotb cases of the sequencer then failed on their scripted trajectories (sixteen_divider_phases_after_restart and trim_one_code_high_steps_down), so that change was withdrawn.
