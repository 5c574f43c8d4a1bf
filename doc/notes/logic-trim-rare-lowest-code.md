# Trim one code above a rare lowest raw code

When the offset pulse lies just above a whole number of LSB, the lowest raw code occurs only within a small fraction of an LSB of zero. The close step can hold m over 64 conversions of both signs without capturing it, and trims one code high. The lowest code is then classed corrupt wherever it appears.

Around the test plant with offset pulses of 5.9 and 9.9 LSB (the lowest code within 0.1 LSB of zero), 1 of the 48 starts at that fraction (N = 16, 9.9 LSB) fails with code 4, because the r measurement runs near zero and met the lowest code three times. Before the decoder's cap was raised to the register plus 8 (logic-close-decode-creep), 4 starts failed so.

Around the logic bench's slow plant (tests/cases/logic_plant_slow.json, late offset 9.93 LSB) started from the registers' reset values, the trim set 10 at N = 14 in the first build. The loop's phase in acquisition settles where code 0 of the late side meets code -1 of the early side, which is where raw 9 occurs, so 15 % of the captures were corrupt and each restarted the lock count, and lock came after 1933 edges, above the 1562 edges of 5 µs. With the raised cap that start trims 9 and locks after 1371 edges, while N = 16 and 18 still trim 10 and lock after 1331 and 1387 edges.

The first tracking trim in lock stepped down only on lower codes of both signs. The circuit's late and early offset pulses differ by 0.8 to 1.2 LSB (3.63 and 4.47 LSB at fast, 9.93 and 11.17 LSB at slow), so lower codes come from one side only and never stepped it down, and in lock the corrupt captures counted towards loss of lock. In a plant without noise the phase can also park where every capture is corrupt, which holds the filter, and lock is lost for good. With 0.4 LSB rms of noise at the TDC and equal offsets the same drift was followed (offset_follows_in_lock in bench_sequencer).

## Fix

The step down now asks for both signs among the window's conversions, not among the lower codes. A locked phase crosses zero, so its windows hold both signs, and four rare lower codes from the late side bring a trim that landed one code high down to the lowest code within one window of 256 captures. A single runt still changes nothing. The Python copy, the compiled copy and the RTL were changed together, and test_blare_logic and bench_sequencer hold the new rule in both orders. The close-step trim itself is unchanged, so a start can still trim one code high and carry a few corrupt captures until the first window in lock. An offset path shared by both signs, as Blare architecture, section 11, plans, makes the two sides equal.

## Step down before lock

The slow cold start at 0.665 V, N = 14 trimmed 11 against a lowest raw code of 10, and raw 10 sent a g measurement back to the close step (logic-cold-start-slow-g-repeat). From the trim until lock, a converted raw code exactly one below the trim now steps it down by one code and is decoded on the lower offset on the same edge, in the RTL and the Python copy. A code two or more below stays corrupt, and the tracking trim in lock is unchanged. Around the test plant with offset pulses of 5.9, 5.95, 9.9 and 9.95 LSB, 32 of 96 starts trimmed one code high, every one stepped down before lock, and none repeated a measurement (trim_one_code_high_steps_down in bench_sequencer, test_trim_steps_down_on_one_lower_code_until_lock).
