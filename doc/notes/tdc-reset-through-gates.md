# Reset of the TDC latches through gates

The edge latches of the arbiter and the sixteen samplers were reset by lifting the source of each keeper pull-down with RST. RST therefore carried the current of every keeper that was on, and any path from a latch node to ground loaded it. In a rerun of the first-loop TDC through refbuf and tdc_reset at the reference period (typical), a conversion that ended with sampler 9 set made Q9 drive the LIMIT input of the arbiter. LIMIT held both latch nodes low, their keepers joined RST to ground, and RST rose only to 0.23 V on every later cycle, so nothing was reset again. With FB high during RST the FB input device gave RST the same path. At ss, 0.665 V, -40 °C the lifted sources let the latch nodes rise only to a threshold below the supply, and every capture read SIGN 0, LAP 7 and DONE 0 with a full-rail RST (doc/notes/lock-wrong-codes.md).

Every latch now resets through gates alone. The keeper pull-down of each latch node reaches VSS through a series NMOS driven by RSTN, so reset opens the keeper, and a PMOS driven by RSTN pulls the node high. In the edge latches the input device also has a series NMOS (RSTN on the REF side, the FB enable EN on the FB side), so an input that is high during reset cannot fight it. RST and RSTN see gate load alone. The keeper pull-down is two 2-fin devices in series, about the one fin of the first design, so the set and clear ratios are unchanged and no series device has a single fin.

LIMIT and its two devices are removed. It was meant to end an input pulse longer than about 66 LSB, but Q9 sets too late for that and it produced only a runt of about 24 ps. A conversion that outlasts the lap now latches the ring and is read as saturated (doc/notes/tdc-latched-ring-clear.md).

tdc_reset drives both polarities: an OAI gate forms the pulse from a start node and a stop node and holds it on while HOLDN is low, and a taper of 4, 12 and 24 fins drives RST and then RSTN. RSTN follows RST by 4 to 7 ps.
