# Wrong TDC codes in the whole-loop run

In the 24-cycle CI run of the whole transistor loop at typical, the phase error at the TDC fell from 40 ps to -4.5 ps in four cycles and then ran away at about -43 ps a cycle. The observed code of the logic read -8 for a feedback edge 38 ps late, +18 and then full scale +48 on every later cycle, although the feedback edge led the reference by up to 690 ps by then. The filter therefore kept raising the fine code and carried into the medium bank.

A 26 ns rerun of the same deck that saved the TDC outputs and RST showed the cause. tdc_reset gave a full RST pulse only on the first CKR edge. On every later edge RST rose to about 0.23 V and no further, so the TDC was never cleared: the samplers kept the pattern of the first conversion (stages 8 and 9 high), LAP counted on to 5 and 7, and DONE fell. The first pulse was long because the slow RC node of tdc_reset (55 kohm, 15 fF) started from the supply. In a 3.2 ns cycle it recovers to about 86 % of the supply in the half cycle before the next CKR edge, so the later pulses are shorter, and the three-fin NOR cannot lift the whole TDC reset load in that time. The TDC bench did not show this because its conversions are 1.5 ns apart with a different CKR waveform.

The fix is in tdc_reset: a buffered RST driver sized for the TDC's reset load and a slow node that recovers fully within half a reference cycle at the slow corner. The TDC bench must drive tdc_reset from a 312.5 MHz CKR as the loop does. The lock rows stay on the pending list until a run settles.
