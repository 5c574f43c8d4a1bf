# Second RST pulse on the fall of CKR

The first tdc_reset with HOLDN timed the start of the pulse with a node charged through R1 and the end with a node that a PMOS recharged directly once CKR fell. When CKR fell, the end node recovered within tens of picoseconds while the start node was still low behind R1, so the OAI gate saw both low and RST pulsed again 100 to 150 ps after REF rose, in the middle of the conversion. In the first run of the bench deck with that cell, every capture at typical read LAP 7 with DONE low, and at slow SIGN read 1 for every error.

Both nodes are now recharged by a PMOS on CKR, and the start node, which has the smaller capacitor and drives the OAI gate directly, is high again before the end node has passed through its inverter. No second pulse appears at any corner in the bench runs, which check that every output is at rest and RST is full rail on each cycle.
