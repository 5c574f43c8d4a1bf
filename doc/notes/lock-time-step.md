# Time step of the whole-loop deck

At a 4 ps maximum step the whole deck stopped with "timestep too small" about 7 ns into the open-loop start, at a stack node of the TDC coupling gate. With a 3 ps maximum step (67 points a DCO cycle) trapezoidal integration ran the same start cleanly, and so did Gear at 4 ps. The lock deck keeps trapezoidal integration and a 3 ps step, which costs about 10 % more CPU than Gear.
