# Wrap count and REF-aligned restart

The divider now counts its own cycles and restarts from REF, for review findings S3 and R2.

## 1 Wrap count

A 4-bit count of divider cycles (W) is latched with PH, so that the logic can form the CK cycles between two captures as ((W2 − W1) mod 16)·N + c2 − c1. W must step on the CK edge with c = 0, the edge that launches FB, and must settle before the capture that reads c = 0 closes. div_wrap therefore samples TC with its own TSPC flop on every CK rising edge, clocked through a one-fin inverter from CKB, and a synchronous 4-bit TSPC counter steps on that flop's output. The counter is clocked once a divider cycle. At 7.3 GHz at the slow corner the W latch inputs change 64 to 89 ps after the c = 0 edge, while the capture that reads c = N − 1 closes about 9 ps after it and the one that reads c = 0 closes about 146 ps after it.

The four W latches first shared the PH enable. The extra gate load moved the end of the PH window from 7.5 to 17 ps after the next rising CK edge at 7.3 GHz at the slow corner, against 24 ps for the fall of X, which left 7 ps before PH3 and PH4 could take the next state. The W latches now have their own enable pair, buffered from ENB in div_sync, and the capacitor on the synchroniser output is 0.8 fF instead of 1 fF, to make up for the restart gate on that node. The PH window then closes 7.5 ps after the rising edge again, as before the change, and the W window 9 ps after it.

## 2 Restart

RSTB low holds the divider in the state of count 0: X high through a pull-up, with a series device gated by RUN that breaks the pull-down of X, Y high, and the program counter in the state of cycle 1 through its second-stage nodes. TC is low in that state. div_start is a set-reset latch of two NAND gates that releases the hold once RSTB is high and the synchroniser has sampled REF high on a falling CK edge. The next rising edge moves the divider to count 1, and FB leaves N − 1 edges later. With the DCO on frequency, that is the CK rising edge nearest the next REF edge. PH reads 17 while the divider is held, a code that no count uses.

The latch is set by the level of the synchronised REF, so RSTB must rise while REF is low. The logic releases RSTB on CKR, half a reference period after REF, which meets this. The first lock run showed a second condition. The lock deck enables the DCO and releases RSTB at the same moment, so the synchroniser had never been clocked and its output still read REF high from the start of the run. The divider then started on RSTB itself, and the first FB came 520 ps before REF. Two series pull-ups, gated by REF and RSTB, now set the synchroniser output to REF low while the divider is held and REF is low. The RSTB device sits next to the output, so in use it isolates that node from the stack.

The counter's second-stage nodes were chosen for the hold because, with X high, its outputs are driven from them. Pull-ups on the outputs, as the old reset used, would fight the output stage. At 7.3 GHz at the slow corner RUN rises about 11 ps after the first rising edge of the restart, and X still falls on that edge because its pull-down only needs RUN before the clock falls.

## 3 Runs

Every figure below comes from schematics with wire estimates. The divider bench (`benches/blocks/divider.py --corner CORNER`) ran once at each corner on the circuit of commit 8d28673, at 7.3 GHz at slow and 6.2 GHz at typical and fast. The decks of the typical and fast runs also gave the operating point the held state as its start (.nodeset), which the slow run did without. Fast ran both ways with the same figures. The table gives the figures of the three runs.

| Figure | Slow | Typical | Fast |
|---|---|---|---|
| Ratio, S = 0 to 4 | 14 to 18 | 14 to 18 | 14 to 18 |
| PH, W and elapsed-count errors | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| PH while held | 17 | 17 | 17 |
| Restart latency error (edges) | 0 | 0 | 0 |
| First FB from REF, worst (CK periods) | 0.411 | 0.410 | 0.408 |
| Sweep captures with PH and W apart | 0 | 0 | 0 |
| Worst level from a rail 1.6 ns after REF | 21 mV | 39 mV | 47 mV |
| Power, S = 4 | 52.1 µW | 66.6 µW | 96.5 µW |
| Bench CPU time | 1,514 s | 1,357 s | 1,929 s |

The restart runs put REF at 0, 0.3, 0.5 and 0.8 of a CK period after a rising edge, with the clock at N times 312.5 MHz for N = 16 and 18, and at slow also at 7.3 GHz for N = 18. The first FB edge then lies between −0.41 and +0.33 CK periods from REF, which is the rounding to the nearest CK edge plus about 18 ps of retime delay. The worst levels at typical and fast are W outputs that sit above VDD and PH outputs below ground after the latches close, not partial levels. The design before this change read 46 mV at fast in the same bench.

The design before this change drew 47.1, 62.8 and 93.0 µW at S = 4 at slow, typical and fast, so the wrap count and the restart add 3.5 to 5.0 µW. The retime bench at slow now gives 49.0 ps of setup margin, since the wrap flop loads TC. The lock bench at typical (`signoff sim`, with the two new cells added to its cell list) locked with a 20.4 ps phase step, 0.51 ps residual and 1.979 mW, and its cpu_s was 1,978.
