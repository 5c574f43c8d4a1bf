# DCO fine unit with no DC path

The fine unit couples a 0.155 fF capacitor from a ring node to an inner node that a one-fin pMOS ties to VDD when the unit is on. When the switch is open, the inner node is held only by leakage, and at fast -40 C the operating point failed with a singular matrix at that node. A 2 Mohm resistor from the inner node to VDD now gives it a DC level in every state. It is about ten times the node's impedance at 5 GHz, so the fine step changes by under a percent.
