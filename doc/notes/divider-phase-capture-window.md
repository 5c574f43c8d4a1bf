# Partial PH levels from a short capture window

The PH latches are open from the rise of REF until the synchroniser output falls after the next falling CK edge. A sweep of REF across that edge at 7.3 GHz at the slow corner left PH bits at 0.26 V and 0.48 V for the whole REF cycle. When REF rose just before the sampling edge the window lasted only the synchroniser delay, too short to write a latch, and when it rose just after, the latch closed about 25 ps after the falling edge while the slow counter bits were still moving. A capacitor of 2 fF on the synchroniser output cured typical and fast but closed the window after X and Y had changed at the slow corner. The fix is a 1 fF capacitor there, which delays the close by about 25 ps at slow, together with two-fin latch devices and a stronger enable driver, so that a latch is written within the shortest window. The divider bench now steps REF across the sampling edge and reads PH 1.6 ns later, as the logic does, and every bit ends within about 20 mV of a rail at slow (7.3 GHz), typical and fast (6.2 GHz).
