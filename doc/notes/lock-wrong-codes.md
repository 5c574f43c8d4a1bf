# Wrong TDC codes in the whole-loop run

In the 24-cycle CI run of the whole transistor loop at typical, the phase error at the TDC fell from 40 ps to -4.5 ps in four cycles and then ran away at about -43 ps a cycle. The observed code of the logic read -8 for a feedback edge 38 ps late, +18 and then full scale +48 on every later cycle, although the feedback edge led the reference by up to 690 ps by then. The filter therefore kept raising the fine code and carried into the medium bank. The TDC gives the right transfer curve and saturates with the right sign in its own bench, where conversions are 1.5 ns apart and RST comes from a source with real edges. The cause is not found yet. The first suspects are the timing of tdc_reset against a 3.2 ns reference cycle in the whole deck, a feedback edge that arrives while RST is still high, and the order of SIGN, Q and LAP through the logic's input vector. The lock rows stay on the pending list until a run settles.
