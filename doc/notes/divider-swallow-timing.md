# Swallow decision too slow as a domino gate

The modulus control MCB was first a footed domino gate, precharged while the clock was high, so that it could not disturb the swallow gate W at the clock edge. It could only evaluate in the low half of the clock, and at 7.3 GHz at the slow corner W reached just 0.51 V before the prescaler sampled it. MCB is now a ratioed gate with a one-fin pull-up against a three-high stack of four-fin devices, so it settles as soon as the counter state is known, about one clock period before the decision. Its low level is 0.14 V at the slow corner. The glitch that the domino guarded against does not appear: when Y stays high across an edge its TSPC output dips to 0.43 V, and W moves by less than 10 mV.
