# Slow reset of the edge latches

The edge latches and the samplers are reset by lifting the source of the keeper pull-down with RST, which lets the latch node rise to about one threshold below the supply. In the edge latches, whose output inverters are large, the node stopped at 0.34 V, close to the inverter threshold, and the latch took 70 ps to flip back at typical and over 100 ps at fast. Two-fin keepers make the reset complete within 45 ps at every corner. The samplers flip within 50 ps with one-fin keepers and were left as they are.
