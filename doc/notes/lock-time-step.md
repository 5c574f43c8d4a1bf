# Time step of the whole-loop deck

## 1 Earlier stops

At a 4 ps maximum step the whole deck stopped with "timestep too small" about 7 ns into the open-loop start, at a stack node of the TDC coupling gate. With a 3 ps maximum step (67 points a DCO cycle) trapezoidal integration ran that start cleanly.

Once the loop held FB within about 3 ps of REF, the first closed-loop run at typical with the gate-reset TDC stopped at 100.8 ns with "timestep too small, cause unrecorded", on the REF edge of the thirtieth reference cycle. The same deck ran past 112 ns with Gear integration at 3 ps and with trapezoidal integration at 2.5 ps. The lock deck then used Gear at 3 ps, and a run that still stopped on a short step was rerun at 2.5 ps.

With the settled start (DCO drift at the start of the whole-loop deck) the first open-loop start at typical stopped at 3 ps and ran again at 2.5 ps, so every later run of that bench took 2.5 ps and the bench printed cpu_s = 2497 against its budget of 40 CPU-minutes. In the CI run of 0a6c51e the open-loop start passed at 3 ps and the closed loop stopped. Its rerun at 2.5 ps ran the DCO 5.18 fine codes above 16 times the reference, because the simulated ring runs faster at a shorter step, and the bench failed. Neither stopped log was kept.

## 2 Cause

The stop was reproduced on a cut deck at typical: the TDC, reference buffer, TDC reset and retiming flop of the CI netlist, with the pin loads and input bridges of the settle deck, REF behind its 100 Ω source and FB from the retiming flop. After one 22 ps conversion it converts 17 FB-to-REF offsets from −2 to +2 ps in 0.25 ps steps, one a reference cycle (55 ns). The table gives the runs at a 3 ps maximum step with Gear integration.

| Deck options | Result |
|---|---|
| as the lock deck | stopped at 4.24 ns or 45.85 ns (solver, bridges, trtol) |
| itl4 = 40 or 1000, gmin 1e-10 or 1e-15, abstol 1e-10, vntol 1e-4 | stopped at the same point |
| trapezoidal integration, newtrunc, sparse solver, no rshunt | stopped |
| cshunt 1e-18 or 1e-17 F | stopped, or passed with other time points |
| maxord = 1 | passed, REF 1.4 ps late and errors up to 0.55 ps off |
| 1 ps maximum step | passed, 204 CPU-s of analysis (reference) |
| chgtol 1e-15 C | stopped at 4.24 ns |
| chgtol 1e-16 C, trtol 7 | passed, 95 CPU-s, errors within 0.16 ps of the 1 ps run |

Every stop came 4 to 13 ps after REF and FB reached the TDC within 2 ps of each other, while the arbiter's A and B outputs both rose. Newton failed at every step from there down to 3.75e-24 s, 14 cuts of 101 iterations (1,414 at the last time point), both at trtol 1 and at 7. The iteration limit cannot help, because ngspice raises any transient limit below 100 to 100. Diagnosis-only copies showed the same stop with the kit model's gate current or GIDL switched off, without the arbiter's MOS capacitor, and with a smooth REF edge that sets no breakpoint, so none of these is the cause.

ngspice's default charge tolerance (chgtol) is 10 fC, tens of times the whole charge on a TDC node (0.2 to 1 fF at 0.7 V). The charge term of the truncation error estimate therefore never limits the step on those nodes, and the step stays at the 3 ps limit over the arbiter, pulse and lap counter edges. A tolerance of 0.1 fC brings the estimate to the size of the nodes, takes more and shorter steps over each edge and no stop was seen. Why Newton fails at every shorter step once the state is reached was not found. In the lock deck at typical, where ngspice lowers trtol to 1, the stops of the runs in section 4 ended with 30 to 53 iterations at the last time point, so there the truncation error estimate rather than Newton drove the step down. Each of those stops came 47 ps after the REF source began its edge, about 14 ps after REF reached the TDC.

## 3 Charge tolerance in the whole deck

The open-loop start of the inlock bench at ff from the CI run of 0a6c51e (probe0, 20.8 ns, run at 2 ps there) was run alone at 3 ps. The table gives the runs. The DCO frequency is taken over the last 6.4 ns, and its spread over 2 ns windows.

| Options | Result | Points (rejected) | Analysis | DCO | Spread |
|---|---|---|---|---|---|
| 2 ps, CI run | passed | 10,510 | 221 s elapsed | 4.997514 GHz | ±0.03 MHz |
| 3 ps | stopped at 4.433 ns | 1,605 (131) | 23 CPU-s | | |
| 3 ps, trtol 7 | stopped at 4.435 ns | 1,531 (15) | 23 CPU-s | | |
| 3 ps, chgtol 1e-16 | passed | 26,314 (11,805) | 411 CPU-s | 5.001759 GHz | ±0.6 MHz |
| 3 ps, chgtol 1e-16, trtol 7 | passed | 12,902 (4,561) | 194 CPU-s | 4.995564 GHz | ±1.5 MHz |

The stops at 3 ps came 9 ps after FB reached the TDC, 92 ps after REF, while B rose. Breakpoints every 1 ps from 15 to 160 ps after each REF edge moved the stop to 226 ps after REF, where the lap counter and samplers switch, so short steps around the arbiter alone do not remove it at ff.

The tighter charge tolerance removes the stop but makes the truncation error estimate set the step on the ring too, and the ring's simulated period then follows the step pattern. In the inlock bench at ff the last 6.4 ns of the first start drifted by −0.49 MHz (1.3 fine codes) against 0.03 MHz at 2 ps, with the DCO-alone start runs either at their own 2 ps step or at the whole deck's step and tolerance. The lock bench at typical, with the DCO-alone runs matched, drifted by −0.51 MHz (0.7 fine code). Both failed the open-loop start's bound of 0.2 fine code. The lock and inlock decks therefore keep the default charge tolerance, and the settle deck, whose oscillator is behavioural, takes chgtol = 1e-16 (Settle bench stops on a short step, section 3).

## 4 Rerun at the same step

A stop depends on the exact time points near the TDC edge, so a breakpoint placed ahead of it moves those points, and a rerun at the same step keeps the ring's simulated frequency. The table gives the reruns tried at 3 ps with the default charge tolerance.

| Deck | Stop | Breakpoint ahead | Rerun |
|---|---|---|---|
| cut deck, trtol 7 | 45.85 ns | 10 ps | ran through, errors within 0.19 ps of the 1 ps run |
| settle closed loop of the CI run, trtol 7 | 170.834 ns, 11 ps after the edges | 10 ps | stopped at the same time |
| same | same | 40 ps | ran to its end, 314 CPU-s of analysis |
| lock bench at typical, first open-loop start | 13.947 ns | 10 ps | ran through |
| lock bench at typical, closed loop | 135.542 ns | 10 ps | stopped at 151.542 ns |
| same, by hand | same | 40 ps | stopped at 135.541 ns |

About half the reruns passed the stop, and the closed loop at typical met a second stop 16 ns after the first. A whole-deck run that stops is therefore rerun once at the same step, with a breakpoint 40 ps ahead of the stop, and then at 2.5 and 2 ps as before. This keeps the trimmed fine code when the rerun passes, where the rerun at 2.5 ps of the CI run moved the DCO by 5 fine codes, but it does not make the lock and inlock decks run at 3 ps without a rerun. Each stopped log is kept as NAME_stopped_STEPps.log, or NAME_stopped_STEPps_1.log for the rerun at that step. The inlock bench keeps the 2 ps step from the start at ff, where the open-loop start stopped at 3 ps in its second conversion.

## 5 Bench runs

Each run below was one `signoff sim signoff/blare.toml BENCH --corner CORNER -j 1`, on the schematic, beside up to two other bench runs on the shared machine. The table gives the runs.

| Bench, corner | Step | Stops | Result | cpu_s | Budget |
|---|---|---|---|---|---|
| inlock, fast | 2 ps | none | count_ok 1, sign_ok 1, spur −62.32 dBc, model_error 3.74 % | 575.8 | 900 |
| settle, typical | 3 ps, chgtol 1e-16 | none | locked 1, residual 4.52 ps | 898.4 | 1,200 |
| lock, typical | 3 ps, then 2.5 ps | four at 3 ps | locked 0, DCO 5.10 fine codes off at 2.5 ps, failed | over 2,400 | 2,400 |

The inlock figures at fast are those of the CI run of 0a6c51e, which ran the same decks at 2 ps and printed cpu_s = 958.3 on a busier machine. The lock run was made with breakpoints 10 ps ahead of a stop and two reruns at the same step. Its first open-loop start stopped at 13.947 ns and passed on its rerun. The closed loop stopped at 135.542 ns (561 CPU-s of analysis), its first rerun passed that point and stopped at 151.542 ns (663 CPU-s), and its second rerun stopped there again (666 CPU-s). The run had then spent about 2,100 CPU-s of analysis in whole-deck runs and went on at 2.5 ps, where the closed loop ran to its end with locked = 0 and the DCO 5.10 fine codes above 16 times the reference, as in the CI run, and the bench failed without printing cpu_s. The same-step rerun was therefore left out of the lock and inlock decks, which go to the shorter step at once as before, and the pending row whole_deck_fast_step stands. The settle bench at typical is within its budget at 3 ps. In the CI run of 6183e77, on a machine with no other work, the lock bench printed cpu_s = 1344.5 at typical (its first open-loop start stopped at 13.947 ns at 3 ps and the bench went on at 2.5 ps), and the inlock bench 562 to 686 CPU-s, all within their budgets.

## Closed loop at a shorter step than its trim

After the pin replacements of every kind and the shared offset delay, the closed-loop deck of the lock bench stopped on a short step at 3 ps in each of four runs, while its open-loop starts had passed at 3 ps. It then finished at 2.5 ps, where the ring runs about 0.07 % faster, so the DCO ran 5.1 fine codes above N·fref before the loop closed, the bench stopped on that check, and the loop had not locked within the run. A closed loop that needs a shorter step now hands it back, and its starts are trimmed again at that step before it runs there (`trimmed_closed_loop` in benches/lock/run.py, used by the lock and inlock benches). Because the stop came in every recent run and costs a partial run and a second trim, the lock bench now starts at 2.5 ps.

In the CI replica of commit c9de96f the inlock bench at slow stopped on its drift check before the loop closed, with 0.253 MHz (0.21 fine codes) across the 6.4 ns window, against 0.2 fine code. The fine gain at slow had fallen by 8 to 13 % with the fine cell of doc/notes/dco-fine-step-wire.md, so the same drift is a larger share of a fine code, and the kit inverters now on C4 and M7 start with their inner nodes at zero and kick the bank's inner nodes, which settle with about 3.6 ns at slow. The logic now holds the preset codes for six reference cycles before the loop closes instead of four, so the start has settled for 6.4 ns longer before the window. Run alone at slow after the change (`signoff sim signoff/blare.toml inlock --corner slow -j 1`), the inlock bench held the drift to 0.086 MHz, counted the lock (count_ok 1), gave a model error of 1.11 % and took 800 CPU-s. The whole configuration has not been run since. The settle bench at fast with the longer hold (`signoff sim signoff/blare.toml settle --corner fast -j 1`, beside other work) locked in 1739 CPU-s, against its budget of 1200.
