# Charge sharing in the terminal count gate

With the X-gated pull-up first placed next to the supply, TC climbed to 0.35 V during the first period of counter state 0 while X was still high. The node between the X device and the Q1 device had been charged to the supply, and it shared its charge with TC when Q1 and Q2 turned on. Retime sampled the half level as high one edge early. The series order is now Q1, Q2 from the supply and X next to TC, so the X device isolates TC while the counter bits change.
