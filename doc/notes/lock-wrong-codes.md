# Wrong TDC codes in the whole-loop run

In the 24-cycle CI run of the whole transistor loop at typical, the phase error at the TDC fell from 40 ps to -4.5 ps in four cycles and then ran away at about -43 ps a cycle. The observed code of the logic read -8 for a feedback edge 38 ps late, +18 and then full scale +48 on every later cycle, although the feedback edge led the reference by up to 690 ps by then. The filter therefore kept raising the fine code and carried into the medium bank. The TDC gives the right transfer curve and saturates with the right sign in its own bench, where conversions are 1.5 ns apart and RST comes from a source with real edges. The cause is not found yet. The first suspects are the co-simulation inputs, since every sampler sets and clears within picoseconds while the pulse passes and d_cosim is known to drop an output change that follows another within its delay, the timing of tdc_reset against a 3.2 ns reference cycle in the whole deck, and a feedback edge that arrives while RST is still high. The lock deck saves none of the TDC outputs yet, so the next run must save SIGN, Q, LAP and DONE at the TDC and at the logic's inputs. The lock rows stay on the pending list until a run settles.
