# Second d_cosim instance in one deck

A deck with two Icarus d_cosim instances crashed ngspice, because both load the same libvvp library and share its simulation state. The behavioural stand-ins were therefore compiled with Verilator (`ngspice vlnggen`) instead. A Verilator instance beside the Icarus one still crashed after the warning "Duplicate value 1 in cm_irreversible()". Giving the second model its own number, `irreversible=2` on its .model line, fixed it. The logic keeps the default of 1.
