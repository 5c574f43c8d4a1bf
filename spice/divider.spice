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
* The table gives c for every code (PH0 is the LSB). PH4 PH3 = 10 occurs
* only while the divider is held, which reads PH = 17.
*
*   c      0  1  2  3  4  5  6  7  8  9 10 11 12 13 14 15 16 17
*   S = 0  1 25  2 26  4 28  5 29  3 27  0 24  7 31
*   S = 1  1 25  9  2 26  4 28  5 29  3 27  0 24  7 31
*   S = 2  1 25  2 26  4 28 12  5 29  3 27  0 24  8  7 31
*   S = 3  1 25  9  2 26  4 28 12  5 29  3 27  0 24  8  7 31
*   S = 4  1 25  9  2 26  4 28 12  5 29 13  3 27  0 24  8  7 31
*
* TC is high for cycle 0 from the fall of X, so it spans the edge that
* launches FB.
*
* W counts divider cycles modulo 16. A flop in div_wrap samples TC on every
* CK rising edge, so the counter steps on the edge with c = 0 and settles
* with the program counter. The W latches take a buffered copy of the PH
* enable from div_sync, which keeps the timing of the PH window. The CK
* cycles between two captures are ((W2 - W1) mod 16) N + c2 - c1.
*
* Restart. RSTB low holds the divider in the state of c = 0 (X and Y high,
* counter state k = 1, TC low). RSTB must rise while REF is low, as the
* logic releases it on CKR. The divider then stays held until the
* synchroniser samples REF high on a falling CK edge, and the next rising
* edge moves it to c = 1. The first FB is launched N - 1 edges later, so
* with the DCO at N times the reference it leaves on the CK rising edge
* nearest the next REF edge. While the divider is held and REF is low, the
* synchroniser output is forced to read REF low, so a sample left from
* before the DCO started cannot release it.
*
* The swallow select is decoded from the program counter state, so there is
* no separate swallow register. The counter's first stages and the swallow
* select are ratioed against a one-fin pull-up and draw current while low.

.subckt divider CK REF S0 S1 S2 RSTB TC PH0 PH1 PH2 PH3 PH4 W0 W1 W2 W3 VDD VSS

* prescaler and program counter
Xprescaler CK RUN MCB CKB X YB VDD VSS div_prescaler
Xcounter   X S0 S1 S2 RUN HOLD Q0 Q1 Q2 MCB TC VDD VSS div_counter

* REF-aligned restart
Xsync      REF CKB EN ENB EN_WRAP ENB_WRAP REF_SAMPLED_B VDD VSS div_sync
Xstart     RSTB REF REF_SAMPLED_B RUN HOLD VDD VSS div_start

* wrap count
Xwrap      CKB TC WB0 WB1 WB2 WB3 VDD VSS div_wrap

* phase and wrap capture
Xlatch0    Q0  EN ENB PH0 VDD VSS div_latch
Xlatch1    Q1  EN ENB PH1 VDD VSS div_latch
Xlatch2    Q2  EN ENB PH2 VDD VSS div_latch
Xlatch3    X   EN ENB PH3 VDD VSS div_latch
Xlatch4    YB  EN ENB PH4 VDD VSS div_latch
Xlatch5    WB0 EN_WRAP ENB_WRAP W0  VDD VSS div_latch
Xlatch6    WB1 EN_WRAP ENB_WRAP W1  VDD VSS div_latch
Xlatch7    WB2 EN_WRAP ENB_WRAP W2  VDD VSS div_latch
Xlatch8    WB3 EN_WRAP ENB_WRAP W3  VDD VSS div_latch
.ends divider
