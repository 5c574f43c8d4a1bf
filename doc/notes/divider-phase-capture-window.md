# Partial PH levels from a short capture window

The PH latches are open from the rise of REF until the synchroniser output falls after the next falling CK edge. A sweep of REF across that edge at 7.3 GHz at the slow corner left PH bits at 0.26 V and 0.48 V for the whole REF cycle. When REF rose just before the sampling edge the window was only the synchroniser delay long, too short to write a latch, and when it rose just after, the latch closed about 25 ps after the falling edge while the slow counter bits were still moving. A capacitor of 2 fF on the synchroniser output now slows its fall, which keeps the window open for at least about 20 ps at typical and closes it after the counter has settled. Across the same sweep every PH bit now ends within 30 mV of a rail at slow (7.3 GHz), typical and fast (6.2 GHz). The close still comes well before the next rising edge, at which X and Y change.
