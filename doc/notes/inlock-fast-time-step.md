# Time step of the whole-loop deck at fast

The first inlock run at fast (ff, 0.735 V, −40 °C) stopped in its third open-loop start of the whole transistor deck, with the loop open and the fine code at 29. Gear integration at 3 ps and at 2.5 ps both stopped with "timestep too small, cause unrecorded" at 4.78 ns, 0.68 ns after the second REF edge, while the TDC converted. The log warned of a singular matrix at the fine bank input F34 a few times before the stop. The second start of the same run had also needed the 2.5 ps rerun.

The same deck was then run by hand to 7 ns in two ways. Trapezoidal integration at 2.5 ps stopped at 1.57 ns. Gear integration at 2 ps ran through 7 ns in 65 CPU-s.

The whole-loop deck now tries a third step of 2 ps after 3 ps and 2.5 ps, with a line on stderr at each rerun, in the lock, inlock and settle benches alike. A run that passes at 3 ps is unchanged, so the lock bench keeps its figures at typical. The cause of the collapse at fast is not yet known.
