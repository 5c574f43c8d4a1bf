# Pulse width error at a 4 ps time step

At a 4 ps maximum step the offset pulse moved by up to 0.6 ps from its 1 ps value, and not monotonically with the input error, so code edges shifted by a quarter of an LSB from one conversion to the next. ngspice rejected no time point in these runs and stepped at the maximum straight through the fast edges, so the error follows where each edge falls on the step grid. A 2 ps step keeps the pulse width within 0.2 ps of the 1 ps result and monotonic in the input, so the code-density bench runs at 2 ps. The transistor loop at 4 ps sees this as about 0.25 LSB of added noise in the TDC.
