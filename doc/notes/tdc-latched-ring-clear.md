# Clearing a latched ring

An input pulse longer than about one lap less the offset closes on itself and leaves the whole ring high. Every sampler is then cleared and the capture reads no sampler set, LAP 0 and DONE 1, which the logic classes as saturated with the arbiter's sign. RST must clear such a ring before the next conversion, and it can do so only from the stages that it pulls low, since a high segment left when RST falls becomes a pulse that sets samplers after the reset.

With stage 15 as the only clearing point, the low front took 120, 170, 250 and 220 ps to go round the lap at fast, typical, slow and slow-cold (stages 15, 0 and 7 watched in the bench deck after conversions at ±400 ps and ±1.5 ns). RST would then have to last about 300 ps at slow, which pushes its end so late that an FB edge arriving just after the capture can be lost (doc/notes/tdc-feedback-edge-in-reset.md).

Stage 7 is now a second coupling stage, with its injection input tied to VSS and its clearing device on RST. It is the same cell as stage 15, so the line stays matched, and the ring clears from two points within half a lap. RST lasts 106, 162 and 231 ps at fast, typical and slow. In the bench every conversion that follows a latched or saturated one, and every conversion with FB rising during RST, reads right at all three corners and at slow-cold.
