# Wrong TDC codes in the whole-loop run

In the 24-cycle CI run of the whole transistor loop at typical, the phase error at the TDC fell from 40 ps to -4.5 ps in four cycles and then ran away at about -43 ps a cycle. The observed code of the logic read -8 for a feedback edge 38 ps late, +18 and then full scale +48 on every later cycle, although the feedback edge led the reference by up to 690 ps by then. The filter therefore kept raising the fine code and carried into the medium bank.

An earlier version of this note blamed the RC node of tdc_reset for a weak repeat pulse. That was wrong. The first-loop refbuf, tdc_reset and TDC were rerun together at typical with conversions back to back at the 3.2 ns reference period, and tdc_reset gave a full-rail RST on every cycle, from 204 ps to 598 ps after the rise of CKR.

The TDC stuck instead after the first conversion that ended with sampler 9 set, which at typical is a code of -2 or +2 and so is met as the error passes through zero. Q9 drove the LIMIT input of the arbiter, which held both edge-latch nodes low. The keepers of those nodes had RST as their source, so on every later cycle they joined RST to ground through the limit devices, and RST rose to 0.23 V and no further. In the rerun, after a conversion at -4.5 ps, Q9 stayed set for the rest of the run and LAP read 6, 2, 6, 7 and 7 whatever the error. The same source-lifted reset failed another way at ss, 0.665 V, -40 °C, where RST was full rail but every capture read SIGN 0, LAP 7 and DONE 0, because the latch nodes rose only to a threshold below the supply and never reset.

The reset now works through gates alone, LIMIT is gone, and tdc_reset drives RST and RSTN for the whole load (doc/notes/tdc-reset-through-gates.md). The TDC bench now drives the TDC through refbuf and tdc_reset at the reference period, as the loop does. The lock rows stay on the pending list until a whole-loop run settles.
