# Trim one code above a rare lowest raw code

This failure is open. When the offset pulse lies just above a whole number of LSB, the lowest raw code occurs only within a small fraction of an LSB of zero. The close step can hold m over 64 conversions of both signs without capturing it, and trims one code high. The lowest code is then classed corrupt wherever it appears.

Around the test plant with offset pulses of 5.9 and 9.9 LSB (the lowest code within 0.1 LSB of zero), 1 of the 48 starts at that fraction (N = 16, 9.9 LSB) fails with code 4, because the r measurement runs near zero and met the lowest code three times. Before the decoder's cap was raised to the register plus 8 (logic-close-decode-creep), 4 starts failed so.

Around the logic bench's slow plant (tests/cases/logic_plant_slow.json, late offset 9.93 LSB) started from the registers' reset values, the trim set 10 at N = 14 in the first build. The loop's phase in acquisition settles where code 0 of the late side meets code -1 of the early side, which is where raw 9 occurs, so 15 % of the captures were corrupt and each restarted the lock count, and lock came after 1933 edges, above the 1562 edges of 5 µs. With the raised cap that start trims 9 and locks after 1371 edges, while N = 16 and 18 still trim 10 and lock after 1331 and 1387 edges.

The tracking trim in lock steps down only on lower codes of both signs, as Review of the self-calibrating loop, finding M4, asks. The circuit's late and early offset pulses differ by 0.8 to 1.2 LSB (3.63 and 4.47 LSB at fast, 9.93 and 11.17 LSB at slow), so lower codes come from one side only and never step it down, and in lock the corrupt captures count towards loss of lock. In a plant without noise the phase can also park where every capture is corrupt, which holds the filter, and lock is lost for good. With 0.4 LSB rms of noise at the TDC and equal offsets the same drift is followed (offset_follows_in_lock in bench_sequencer).

An offset path shared by both signs, as Blare architecture, section 11, plans, makes the two sides equal and lets the both-signs rule act. Until then the options are a longer dwell near zero before the trim, or a step down on lower codes of one sign. Neither was built. A dwell that needed both signs within one LSB of m in every 64 conversions left three slow starts untrimmed and was dropped.
