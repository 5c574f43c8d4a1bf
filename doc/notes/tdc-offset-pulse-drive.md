# Offset pulse lost before the line

After the coupling gate was rebuilt from two NOR gates with wide pull-up stacks, the pulse at zero error no longer reached the line. The last NOR of the pulse generator drove 24 fins of injection gates directly, and its output rose to only 0.2 V within the pulse. A two-inverter buffer now drives the injection gates, and the NOR itself stays small so that it does not slow the start node. The added delay is common to both edges, so it does not change the offset.
