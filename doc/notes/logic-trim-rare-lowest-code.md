# Trim one code above a rare lowest raw code

This failure is open. When the offset pulse lies just above a whole number of LSB, the lowest raw code occurs only within a small fraction of an LSB of zero. The close step can hold m over 64 conversions of both signs without capturing it, and trims one code high. The lowest code is then classed corrupt wherever it appears. Three cases were seen.

Around the test plant with an offset pulse of 5.9 or 9.9 LSB (the lowest code within 0.1 LSB of zero), 4 of the 48 starts at that fraction, all at N = 16, failed with code 4, because the r measurement runs near zero and met the lowest code three times.

Around the slow plant of the logic bench (tests/cases/logic_plant_slow.json, late offset 9.93 LSB), started from the registers' reset values at N = 14, the trim set 10. Raw 9 then came as an occasional corrupt capture during acquisition, each restarting the lock count, and lock came after 660 edges of acquisition and 1933 edges in all, above the 1562 edges of 5 µs. The other eight starts of the three plants locked within 1527 edges, slow N = 16 after one repeated measurement.

The tracking trim in lock steps down only on lower codes of both signs, as Review of the self-calibrating loop, finding M4, asks. The circuit's late and early offset pulses differ by 0.8 to 1.2 LSB (3.63 and 4.47 LSB at fast), so lower codes come from one side only and never step it down. In a plant without noise the phase can also park where every capture is corrupt, which holds the filter, and lock is lost for good. With 0.4 LSB rms of noise at the TDC the same drift is followed (offset_follows_in_lock in bench_sequencer).

An offset path shared by both signs, as Blare architecture, section 11, plans, makes the two sides equal and lets the both-signs rule act. Until then the options are a longer dwell near zero before the trim, or a step down on lower codes of one sign in the close step only. Neither was built.
