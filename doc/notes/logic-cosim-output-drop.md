# d_cosim drops an output followed closely by another

In the first behavioural loop the stand-in produced REF, CKR and FB, and the logic missed one CKR edge, which shifted two codes by one cycle. The lost CKR edge came 0.2 ps before an FB edge, well inside the 1 ps delay of the stand-in's model. When a co-simulator reports a second output change within the model's delay of the first, d_cosim sends both from one call and marks the earlier bits unchanged, so the earlier change is lost. REF and CKR now come from PULSE sources in the deck, the stand-in keeps the same reference schedule internally, and FB is its only clock output. The logic is not exposed, since all its outputs change in one Verilog time step on CKR.
