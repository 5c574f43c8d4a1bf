# Starting the whole-loop deck

The operating point of the whole deck failed in gmin and source stepping whenever the co-simulated logic was present, although the same deck with its logic pins tied to DC converged. With every logic output undefined at the operating point the DCO ran and the divider was released, and a start with `uic` from zero volts put the ring into a harmonic mode near 30 GHz. The logic now holds EN low and the divider in reset while its own reset is asserted, and the deck starts with `uic` while the supplies ramp from zero over 200 ps. The ring then starts from its stopped state when the reset is released, in its fundamental mode, and no operating point is needed.
