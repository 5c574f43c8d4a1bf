# DCO drift at the start of the whole-loop deck

In the CI run of 78f6f6c the inlock bench missed the model agreement at slow (40.7 %). The transistor error fell about 2 ps a cycle while the fine code moved by one code, and the model, which started at exactly 16 times the reference, fell 0.8 ps a cycle. Its two open-loop starts drifted 1.32 and 1.58 MHz over their last 6 ns, which the bench accepted up to 1.5 fine codes (2.0 MHz at slow). A rerun of the bench at slow on this branch gave the same 40.70 %. The model started 1.5 MHz above 16 times the reference, with nothing else changed, reproduces the transistor errors of that run within 3.7 % of the step.

## 1 Cause

The bank's inner nodes hang on bias resistors to VMID, and VMID's divider (1.4 and 2.6 kΩ) is weak beside those resistors in parallel (about 0.7 kΩ). The common level of the inner nodes therefore settles with a time constant of about 3.6 ns at slow, where resistors and capacitors are scaled by 1.2, against about 1.4 ns for each unit alone. Two events move that level at the start of the deck.

- The transient starts from initial conditions (`uic`). ngspice starts every device's inner nodes at zero whatever `.ic` gives the terminals, so at the first step the channel charge of the open bank switches lands on the inner nodes. VMID rose from 0.432 to about 0.48 V at once, in a run of the DCO alone with the ring held stopped, against 0.432 V from its operating point. `.ic` on the inner device nodes is ignored.
- The ring starts from rest when the reset is released. The DC level of each ring node moves from the rail to about 0.32 V, and the coupling capacitors carry that step onto the inner nodes.

The table gives the probe deck of that run (coarse 28, medium 132, fine 37) at slow, run by hand from the bench's own deck with each change added in turn. The drift is the frequency over the reference period before REF edge 5, where the loop closes, less the frequency over the period before that.

| Start of the whole deck | VMID over 0 to 1.5 ns | DCO at 2.5 to 4 ns | DCO at 19 to 20.5 ns | Drift before REF edge 5 |
|---|---|---|---|---|
| stopped ring at its operating point, supplies ramped (CI run) | 0.448 V | 4.8485 GHz | 4.9181 GHz | +5.16 MHz |
| running DCO from a settled run of the DCO alone, DCO supply at full level | 0.477 V | 4.8400 GHz | 4.9182 GHz | +5.59 MHz |
| the same, with the logic pins held at the preset levels and EN high | 0.476 V | 4.8400 GHz | 4.9180 GHz | +5.83 MHz |
| the same, with the inner nodes offset by their jump in the running DCO alone | not saved | 4.9108 GHz | 4.9190 GHz | +0.23 MHz |

A held pin, a held EN and a supply at full level change nothing on their own. The jump of the inner nodes at the first step sets the drift.

## 2 Fix

The whole deck now starts with the DCO running and settled.

1. The DCO alone, with its clock load and each bank input behind the logic pins' source resistance, runs 30 ns from its operating point with EN rising at once. Its node voltages at 30 ns are the start state, and the bank's inner nodes and VMID are also read 100 ps later.
2. Four runs of 100 ps of the same deck start from that state with `uic`, and after each the inner nodes' start values move by their error against the values read 100 ps after the state. At slow VMID starts 42 mV below its settled value.
3. The whole deck holds VDD_DCO at full level from the start, and the logic's bank outputs and EN stay at the preset levels, EN high, until 1.2 ns, because the co-simulated logic puts out nothing before its first event.

A start state serves every fine code of its medium code. It costs about 40 CPU-s at slow.

The frequency windows of the probes and of the closed-loop run are now two reference periods long, split into one period each, so that the reference-rate disturbance of the TDC and divider cancels in the drift. Every probe and the window before the loop closes must drift by 0.2 fine code at most, and the bench fails otherwise. The DCO frequency and the mean observed fine code over the two periods before the loop closes start the model, which runs its DCO at that frequency at that code. The closed-loop run also fails when that frequency lies more than 1.5 fine codes from 16 times the reference, the check that the second probe used to make.

A fine correction of up to 12 codes within the medium code no longer takes another open-loop start, because with a settled start the correction and the move of the FB edge follow from the fine gain. The FB edge that the loop first acts on comes 80 DCO periods after the divider's restart, so REF moves by −80·Δf/f² with it.

## Slow in the CI run of 0a6c51e

In the CI run of 0a6c51e the inlock bench at slow stopped before its ten cycles were judged: the DCO drifted −0.274 MHz, 0.21 fine code, over the 6.4 ns before the loop closes, just beyond the 0.2 fine code that the bench holds. The slow run that the figures above come from was made one commit before the lock bench's first correction kept the fine code within 20 to 44, and drifted −0.193 MHz. The drift therefore depends on the fine code at which the DCO starts, and the settled start does not yet hold it within the limit at slow. Typical (−0.071 MHz) and fast (−0.031 MHz) passed in the same run. With the first correction back at 8 to 56 (doc/notes/lock-first-correction-range.md), `signoff sim signoff/blare.toml inlock --corner X` after that run gave a drift of −0.193 MHz at slow, −0.119 MHz at typical and −0.031 MHz at fast, and the model's error 8.03, 5.65 and 3.74 %.
