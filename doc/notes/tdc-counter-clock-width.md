# Short counter clock from sampler 0

Sampler 0 clocks the first lap counter bit. When it was cleared at stage 2 like the other samplers, a conversion that ended a few stages on left its output high for only 10 ps at the fast corner, and it peaked at 0.63 V. The first counter bit was left with QB at 0.5 V, which half opened the clock devices of the second bit, and the second and third bits then toggled each other at about 6 GHz until RST. Sampler 0 is now cleared by stage 3, which keeps its output high for 19 ps at fast, and the counter devices have two fins. A pulse that dies in stages 1 to 2 can now leave three samplers high, and the furthest one is still the only one followed by a low sampler.
