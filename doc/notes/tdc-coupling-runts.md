# Wide code at the lap boundary

With the coupling gate built as an AOI stage behind the first inverter of stage 15, the code that ends at stage 14 was 1.7 to 2 LSB wide and the two codes after it were narrow, although the shrink of every stage matched within 0.1 ps on wide pulses. The stacked AOI loaded the node between the two halves of stage 15 with twice the gate area of a line stage, so a pulse near its end swung that node only down to 0.21 V and died one stage early. Stage 15 is now a plain line stage, with the pulse injected by a wide NMOS that overrides its first pull-up and the line cleared by a wide NMOS that overrides its second. Both fights last only while the injection or RST is on, and the code widths at the boundary are now within the 0.4 ps resolution of the scan.
