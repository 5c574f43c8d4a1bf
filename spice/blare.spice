* ---------------------------------------------------------------------------
* blare.spice   Blare analog top: every analog block of the loop
* ---------------------------------------------------------------------------
* Supplies are split by block so the lock bench can read each block's power.

.subckt blare REF_IN REFB EN C0 C1 C2 C3 C4 M0 M1 M2 M3 M4 M5 M6 M7
+ F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 F16 F17 F18 F19 F20 F21 F22 F23 F24 F25 F26 F27 F28 F29 F30 F31 F32 F33 F34 F35 F36 F37 F38 F39 F40 F41 F42 F43 F44 F45 F46 F47 F48 F49 F50 F51 F52 F53 F54 F55 F56 F57 F58 F59 F60 F61 F62 F63
+ S0 S1 S2 RSTB T0 T1 T2 T3 T4 T5
+ SIGN Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 LAPA1 LAPA2 LAPB1 LAPB2 DONE PH0 PH1 PH2 PH3 PH4
+ W0 W1 W2 W3 OUTP OUTN VDD_REF VDD_DCO VDD_DIV VDD_TDC VDD_OUT VSS

* reference path
Xrefbuf  REF_IN REF REFB VDD_REF VSS refbuf
Xreset   REFB RSTB RST RSTN VDD_TDC VSS tdc_reset

* oscillator
Xdco     EN C0 C1 C2 C3 C4 M0 M1 M2 M3 M4 M5 M6 M7
+        F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 F16 F17 F18 F19 F20 F21 F22 F23 F24 F25 F26 F27 F28 F29 F30 F31 F32 F33 F34 F35 F36 F37 F38 F39 F40 F41 F42 F43 F44 F45 F46 F47 F48 F49 F50 F51 F52 F53 F54 F55 F56 F57 F58 F59 F60 F61 F62 F63
+        CKP CKN VDD_DCO VSS dco
Xckload  CKN VDD_DCO VSS ckload

* feedback path
Xdivider CKP REF S0 S1 S2 RSTB TC PH0 PH1 PH2 PH3 PH4 W0 W1 W2 W3 VDD_DIV VSS divider
Xretime  TC CKP FB VDD_DIV VSS retime

* phase detector
Xtdc     REF FB RST RSTN T0 T1 T2 T3 T4 T5
+        SIGN Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 LAPA1 LAPA2 LAPB1 LAPB2 DONE VDD_TDC VSS tdc

* output
Xoutbuf  CKP CKN OUTP OUTN VDD_OUT VSS outbuf
.ends blare
