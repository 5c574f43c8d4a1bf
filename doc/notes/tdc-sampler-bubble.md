# Bubble and empty word at code edges

The first run of the new bench at typical found three corrupt captures, at -26.0, -25.8 and +25.5 ps, all with samplers 0 and 2 set and sampler 1 clear in lap 1. The pulse died at stage 3 and left a runt on m3, which clears both sampler 0 and sampler 1 (sampler 0 clears one stage late to clock the lap counter). The runt took both latch nodes to about 0.45 V, and sampler 1 flipped while sampler 0 recovered. A scan in 0.2 ps steps at typical showed the two-group word over about 0.6 ps of error, a quarter of an LSB.

Sampler 0 now has a second clear input, a 2-fin PMOS driven by the latch node of sampler 2. Once sampler 2 holds and stage 0 has fallen, sampler 0 clears, so the word is samplers 1 and 2 or sampler 2 alone, both raw 18. The input exists on every sampler and is tied off on the others, so each sampler node carries the same load. Clearing sampler 0 from sampler 2 alone failed, because sampler 2 is itself cleared by stage 4 before a wide pulse has left stage 0, and the lap counter stopped counting.

The first fast run of the bench then found an empty word (no sampler set, LAP 1) at 43.6 ps, where the pulse died at stage 0 in lap 2. A runt there cleared sampler 15 through m1 but did not set sampler 0, whose output also clocks the lap counter. That load slowed its output, so its keeper, driven from the output, held off the runt. The keeper of every sampler is now driven by its own 1-fin inverter, and Q has a separate 2-fin inverter for its load.

Scans in 0.15 to 0.25 ps steps across raw codes 15 and 16 and raw codes 31 and 32 at fast, and raw codes 17 to 19 at typical, now show one group and the right lap on every conversion, and so do the bench runs at every corner (doc/notes/tdc-bench-runs.md).
