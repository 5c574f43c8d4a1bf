# Logic bench cold starts from reset values

The logic bench first ran its cold starts with the offset register preset to the plant's trimmed value, and around plants written before the medium bank's trim. Both were changed together: `make plants` wrote new plants from this build's characterisation, and every cold start now begins from the registers' reset values (offset 6). The figures below are from `signoff sim signoff/blare.toml logic --corner typical` on commit 92fa7f4, model plants fitted to the schematic blocks.

## Offset trim case

The case offset_trim_in_lock expected the earlier trim, which took the smallest raw code of 256 locked captures in one step. With the trim that follows the offset in lock, the register written two codes low was stepped up by one code after four windows (1,024 captures), and the case failed with offset 5 against 6. The case now checks the tracking rule itself: one code at a time, at least four windows apart, ending on the smallest locked raw code and held through one runt code. It passes, with steps at edges 1091 and 2115.

## Trim one code above the lowest raw code

At typical N = 18 and slow N = 18 the close step trims 7 and 10, where the plant's lowest raw codes are 6 and 9. The model's TDC gives those codes only within 0.12 and 0.07 LSB of the arbiter's zero on the late side, and the running minimum holds over 64 captures of both signs before the phase has landed there. The lowest code is then classed corrupt. At typical N = 18 one such capture in the r measurement restarted both measurements, and the loop locked after 1,466 edges. At slow N = 18 it came in three r measurements running, and the sequencer stopped with code 4 (measurement) after 1,545 edges. Slow N = 14 and 16 also trimmed 10 and locked, because the lowest code did not come during their measurements. In lock the noiseless phase parks where the lowest code does not come either, so the tracking trim did not step down: over 3,000 locked cycles of the Python copy at typical N = 18 and slow N = 14 and 16 the offset stayed at 7 and 10.

This is a design miss of the logic on these plants, and both cases stand as known misses of the bench. The logic's own note on a trim one code above a rare lowest raw code describes the same failure on its test plant. The fix planned in Blare architecture, section 11, is an offset path shared by both signs, with code 0 held near one LSB, which makes the lowest code neither rare nor one-sided. The plants also carry the model's sharp V near zero, which Review of the self-calibrating loop, finding M2, asks to replace with the circuit's rounded tip, so the plants must be made again once that lands.

## Gain measurement leading step at fast

At fast N = 14 the plant's g is 0.127 LSB a cycle per fine code. The leading step of the g measurement (4 fine codes for 20 edges, sized for g = 0.26) moved the phase only from 1.8 to 8.1 LSB against the drift that the close step left, the triangle of the four segments drifted back towards zero, and the fourth segment crossed code 0. The measurements were repeated once, and the loop locked after 1,356 edges with g within 1.5 %. The case stands as a known miss. A leading step that runs until the code has left a fixed band, rather than for a fixed count, would serve every g. The leading step now runs until the code reads 16 LSB (logic-cold-start-slow-g-repeat), and the case passes.

With the first logic of the close-step trim, before its decode was capped at the register plus 8, fast N = 14 read g 10.8 % high and fast N = 16 repeated the g measurement, while the N = 18 starts passed. The known misses follow the logic, so the list must be checked after every change of the sequencer or the plants.

## Plants of the rounded-tip fit

`make plants` on commit b851f5d wrote the plants from the model's rounded-tip TDC fit. On them typical N = 18, slow N = 18 and fast N = 14 lock with no repeated measurement, because the lowest raw code of each plant is now the tip code that the circuit's conversions show, and the close step finds it. Slow N = 14 instead repeats the g measurement once and locks after 1,628 edges (5.21 µs). Which capture sent the sequencer back was not traced, and the case stands as the bench's known miss. The trace and the fix are in note logic-cold-start-slow-g-repeat, and the case now passes and is off the list.
