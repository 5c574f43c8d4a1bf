# Trim outputs unknown under d_cosim

A deck of blare_cosim under ngspice (ivlng), with RESET_N low from time zero, drove every other output element to a known level but left T0 to T5 at the bridge's undefined level for the whole run. The reset input never falls in such a deck, because it starts low, so no asynchronous reset acts, and the other registers take known values only from their branches for a stopped loop. The dither accumulator of the trim had no such branch, so its unknown value fed the unit count on every edge.

## Fix

The accumulator is cleared while the loop is stopped, as the fine-code modulator's is, in the RTL, the Python copy and the compiled copy. The unit count is then the whole part of the level until the loop runs. The same deck drives five units from +trim_level=80, and a testbench whose reset never falls gives three units after the first CKR edge.
