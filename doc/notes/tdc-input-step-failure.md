# Short step near zero error at the fast corner

One fast-corner worker of the first code-density bench stopped with "timestep too small" on node REF, 35 conversions into its run, while REF was rising through its 100 ohm source into the edge latch. The same deck ran through with the charge tolerance lowered to 1e-17. The bench then fed REF and FB through inverters and reran a worker once with that tolerance when it stopped on a short step.

The bench at the reference rate met the same stop more often at fast: three of the eight runs of one bench run stopped, and each retry cost a whole run again. ngspice names node ref_in, but every stop came within 3 ps of a conversion whose REF and FB edges reached the TDC within 1.5 ps of each other. Saving every node of a failing deck with the tighter tolerance showed the start node of the pulse generator falling at 0.5 V/ps there, pulled down by both edge latches at once through 8-fin devices into a node of well under 1 fF. A 1 fF load on REF_IN, a charge tolerance of 1e-16, trtol = 5 and Gear integration did not clear the stop, and removing the arming of the FB latch did not either.

The bench now runs every conversion within 3 LSB of zero error in a run of its own with the charge tolerance at 1e-17, which costs about 1.4 times the run time on those conversions only. Any other run that stops on a short step is still rerun once with it, and the bench says so on stderr.
