# Charge sharing in the lap counter output stage

The first lap counter read 6 where four laps had passed. Each TSPC bit had its data-gated device next to QB and its clock-gated device next to ground. When the clock fell, the precharge of the second stage turned the data-gated device on, and QB, left floating high, shared its charge with the discharged node between the two series devices. QB dropped to 0.5 V, which half opened the clock-gated pull-up of the next bit and let its dynamic node drift until that bit toggled by itself. The clock-gated device now sits next to QB, so it isolates the output whenever the clock is low.
