# Clock path decks stopped on a short time step

Some divider, retime and phase capture runs stopped with "timestep too small" on the clock input node, at times when no clock edge was due. The step had been cut to its floor because Newton iteration failed there, and shifting a REF edge by 2 fs or changing the maximum step made the same run complete, so the aborts are numerical. The default charge tolerance of ngspice, 1e-14 C, is larger than the whole charge on these nodes (about 0.7 fC), so every clock path deck sets `rshunt=1e10 cshunt=1e-18 chgtol=1e-17`, which removed most of the aborts. The benches repeat a run that still stops this way with `reltol=5e-4`, then `trtol=3`, then `gmin=1e-13`, and fail if all four attempts stop. Each retry is reported on stderr. The added 1 aF is under 1 % of the 0.15 fF wire estimate on each net.
