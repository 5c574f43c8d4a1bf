# Wrap count and REF-aligned restart

The divider now counts its own cycles and restarts from REF, for review findings S3 and R2.

## 1 Wrap count

A 4-bit count of divider cycles (W) is latched with PH, so that the logic can form the CK cycles between two captures as ((W2 − W1) mod 16)·N + c2 − c1. W must step on the CK edge with c = 0, the edge that launches FB, and must settle before the capture that reads c = 0 closes. div_wrap therefore samples TC with its own TSPC flop on every CK rising edge, clocked through a one-fin inverter from CKB, and a synchronous 4-bit TSPC counter steps on that flop's output. The counter is clocked once a divider cycle. At 7.3 GHz at the slow corner the W latch inputs change 64 to 89 ps after the c = 0 edge, while the capture that reads c = N − 1 closes about 9 ps after it and the one that reads c = 0 closes about 146 ps after it.

The four W latches first shared the PH enable. The extra gate load moved the end of the PH window from 7.5 to 17 ps after the next rising CK edge at 7.3 GHz at the slow corner, against 24 ps for the fall of X, which left 7 ps before PH3 and PH4 could take the next state. The W latches now have their own enable pair, buffered from ENB in div_sync, and the capacitor on the synchroniser output is 0.8 fF instead of 1 fF, to make up for the restart gate on that node. The PH window then closes 7.5 ps after the rising edge again, as before the change, and the W window 9 ps after it.

## 2 Restart

RSTB low holds the divider in the state of count 0: X high through a pull-up, with a series device gated by RUN that breaks the pull-down of X, Y high, and the program counter in the state of cycle 1 through its second-stage nodes. TC is low in that state. div_start is a set-reset latch of two NAND gates that releases the hold once RSTB is high and the synchroniser has sampled REF high on a falling CK edge. The next rising edge moves the divider to count 1, and FB leaves N − 1 edges later. With the DCO on frequency, that is the CK rising edge nearest the next REF edge. PH reads 17 while the divider is held, a code that no count uses.

The latch is set by the level of the synchronised REF, so RSTB must rise while REF is low. The logic releases RSTB on CKR, half a reference period after REF, which meets this.

The counter's second-stage nodes were chosen for the hold because, with X high, its outputs are driven from them. Pull-ups on the outputs, as the old reset used, would fight the output stage. At 7.3 GHz at the slow corner RUN rises about 11 ps after the first rising edge of the restart, and X still falls on that edge because its pull-down only needs RUN before the clock falls.
