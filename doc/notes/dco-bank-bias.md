# DCO bank switch bias

The coarse and medium units hang a capacitor pair across a stage's outputs and close it with one switch between the two inner nodes. With nMOS switches and no bias, the inner nodes of an open unit sat near 0 V and swung about 0.33 V below ground, so the switch conducted through every cycle and the open unit still loaded the ring with loss. A first version also had the polarity backwards, since a high nMOS gate connects the capacitance while every bank must raise the frequency as its code rises. The switches are now pMOS with the bank bit on the gate, so a high bit opens them. Each inner node is tied through 2 Mohm to VMID, about 0.65 VDD from a resistor divider, which keeps an open switch's source below its gate and leaves a closed switch about 0.45 V of gate drive. The resistors are ten times the impedance of the inner node at 5 GHz, so they add little loss.
