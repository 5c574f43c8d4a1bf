# Time step of the whole-loop deck

At a 4 ps maximum step the whole deck stopped with "timestep too small" about 7 ns into the open-loop start, at a stack node of the TDC coupling gate. With a 3 ps maximum step (67 points a DCO cycle) trapezoidal integration ran that start cleanly.

Once the loop held FB within about 3 ps of REF, the first closed-loop run at typical with the gate-reset TDC stopped at 100.8 ns with "timestep too small, cause unrecorded", on the REF edge of the thirtieth reference cycle. Newton had converged, so the step was cut by the truncation error estimate, which trapezoidal integration drives down when the arbiter resolves two edges a few picoseconds apart. The same deck ran past 112 ns with Gear integration at 3 ps (5.5 CPU-s a nanosecond) and with trapezoidal integration at 2.5 ps (6.3 CPU-s a nanosecond). The lock deck now uses Gear at 3 ps, and a run that still stops on a short step is rerun once at 2.5 ps, with a line on stderr that says so.

With the settled start (doc/notes/inlock-dco-start-drift.md) the first open-loop start of the lock bench at typical stopped on a short step at 3 ps and ran again at 2.5 ps, so every later run of that bench took 2.5 ps. Its closed-loop run then took 1,539 CPU-s of analysis against about 1,100 s at 3 ps in the CI run of 6ad6845, and the bench printed cpu_s = 2497, over its budget of 40 CPU-minutes, on a machine that ran the same iterations 1.3 to 1.5 times slower than before. The log of the start at 3 ps was overwritten by the rerun, so where it stopped is not known.
