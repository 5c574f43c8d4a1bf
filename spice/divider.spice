* ---------------------------------------------------------------------------
* divider.spice   Feedback divider by 14 to 18 with phase capture
* ---------------------------------------------------------------------------
* PH is the divider state latched at the first falling CK edge after REF
* rises, which is the state left by the CK rising edge nearest REF. The logic
* reads it as a count c of CK rising edges, where c = 0 is the edge on which
* retime launches FB (c = 0 in lock) and N = 14 + S.
*
*   k    prescaler cycle, from PH2..PH0 = 7 1 2 4 5 3 0 for k = 0 to 6
*   p    phase in the cycle, from PH4 PH3 = 00 11 01 for p = 0 1 2
*   L(j) 2 + S0 [j = 1] + S1 [j = 3 or 6] + S2 [j = 1, 3, 4 or 6]
*   c    (L(0) + ... + L(k-1) + p - 2) mod N
*
* PH4 PH3 = 10 never occurs. The table gives c for every code (PH0 is the LSB).
*
*   c      0  1  2  3  4  5  6  7  8  9 10 11 12 13 14 15 16 17
*   S = 0  1 25  2 26  4 28  5 29  3 27  0 24  7 31
*   S = 1  1 25  9  2 26  4 28  5 29  3 27  0 24  7 31
*   S = 2  1 25  2 26  4 28 12  5 29  3 27  0 24  8  7 31
*   S = 3  1 25  9  2 26  4 28 12  5 29  3 27  0 24  8  7 31
*   S = 4  1 25  9  2 26  4 28 12  5 29 13  3 27  0 24  8  7 31
*
* TC is high for cycle 0 from the fall of X, so it spans the edge that
* launches FB. RSTB low holds the counter in k = 6, p = 2 (PH = 8) with TC
* low. The first CK rising edge that finds RSTB high starts cycle 0, TC rises
* after the second, and retime launches the first FB on the third.
*
* The swallow select is decoded from the program counter state, so there is
* no separate swallow register. The counter's first stages and the swallow
* select are ratioed against a one-fin pull-up and draw current while low.

.subckt divider CK REF S0 S1 S2 RSTB TC PH0 PH1 PH2 PH3 PH4 VDD VSS

* prescaler and program counter
Xprescaler CK RSTB MCB CKB X YB VDD VSS div_prescaler
Xcounter   X S0 S1 S2 RSTB Q0 Q1 Q2 MCB TC VDD VSS div_counter

* phase capture
Xsync      REF CKB EN ENB VDD VSS div_sync
Xlatch0    Q0 EN ENB PH0 VDD VSS div_latch
Xlatch1    Q1 EN ENB PH1 VDD VSS div_latch
Xlatch2    Q2 EN ENB PH2 VDD VSS div_latch
Xlatch3    X  EN ENB PH3 VDD VSS div_latch
Xlatch4    YB EN ENB PH4 VDD VSS div_latch
.ends divider
