# Transient stall at 4 ps steps

The tuning bench stopped with "timestep too small" at fast -40 C whenever the maximum step reached about 3.5 ps. The trouble node named by ngspice moved from run to run, and removing the DCO banks did not cure it. A bare three-inverter ring ran cleanly until one unloaded two-fin inverter was hung on it, so the cause is an output whose only capacitance is that of the kit devices. Every stand-in output in the bench and both outputs of the ckload dummy now carry 1 fF (times cap_scale) for the gate they would drive, and the same deck then ran at every maximum step from 2.5 to 4 ps. Any deck that runs at 4 ps steps should load every inverter output the same way.
