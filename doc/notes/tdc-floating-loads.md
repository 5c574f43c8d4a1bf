# Time step failure from floating logic loads

With the kit inverters that stand for the logic inputs left with nothing on their outputs, ngspice stopped with "timestep too small" during conversions whenever the maximum step was 4 ps, although 1 ps runs completed. The inverter outputs had only their own junction capacitance, and an output swung by 0.6 V within one step while the counter toggled. Each inverter output now carries the 0.15 fF wire load of its route to the bridge, and the 4 ps runs complete. The transistor lock deck must load these outputs the same way.
