# Slow reset of the edge latches

The edge latches and the samplers were first reset by lifting the source of the keeper pull-down with RST, which let the latch node rise to about one threshold below the supply. In the edge latches, whose output inverters are large, the node stopped at 0.34 V, close to the inverter threshold, and the latch took 70 ps to flip back at typical and over 100 ps at fast. Two-fin keepers made the reset complete within 45 ps at every corner. That reset clamped RST and was replaced by a reset through gates (doc/notes/tdc-reset-through-gates.md).
