# Co-simulation ports wider than 32 bits

The first wrapper gave d_cosim one 99-bit output port, and ngspice hung at the first time step without a message. A probe module showed that a 32-bit port works and a 33-bit port hangs, because the Icarus shim of ngspice keeps each port value in one 32-bit word. The Verilator shim builds its bit masks the same way. The wrapper now sends the 99 output elements through four ports of 24 or 25 bits, which the SPICE instance still lists as one vector. All four ports lie in the 17 to 32 bit width class, since Verilator keeps the declared port order only within one class. The 28-bit input vector stays a single port.
