* ---------------------------------------------------------------------------
* dco.spice   Three-stage pseudo-differential ring DCO
* ---------------------------------------------------------------------------
* Fine load F(k) sits on node k mod 6 of P1 N1 P2 N2 CKP CKN, so every
* thermometer code loads the six ring nodes within one unit of each other.

.subckt dco EN C0 C1 C2 C3 C4 M0 M1 M2 M3 M4 M5 M6 M7
+ F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15
+ F16 F17 F18 F19 F20 F21 F22 F23 F24 F25 F26 F27 F28 F29 F30 F31
+ F32 F33 F34 F35 F36 F37 F38 F39 F40 F41 F42 F43 F44 F45 F46 F47
+ F48 F49 F50 F51 F52 F53 F54 F55 F56 F57 F58 F59 F60 F61 F62 F63
+ CKP CKN VDD VSS

* ring
Xstage1  CKP CKN P1 N1 EN VDD VSS dco_stage_enable
Xstage2  P1 N1 P2 N2 VDD VSS dco_stage
Xstage3  P2 N2 CKP CKN VDD VSS dco_stage

* coarse and medium banks
Xbias    VMID VDD VSS dco_bias
Xcoarse1 P1 N1 C0 C1 C2 C3 C4 VMID VDD dco_coarse
Xcoarse2 P2 N2 C0 C1 C2 C3 C4 VMID VDD dco_coarse
Xcoarse3 CKP CKN C0 C1 C2 C3 C4 VMID VDD dco_coarse
Xmedium1 P1 N1 M0 M1 M2 M3 M4 M5 M6 M7 VMID VDD dco_medium
Xmedium2 P2 N2 M0 M1 M2 M3 M4 M5 M6 M7 VMID VDD dco_medium
Xmedium3 CKP CKN M0 M1 M2 M3 M4 M5 M6 M7 VMID VDD dco_medium

* fine loads
Xfine0   P1   F0   VDD dco_fine
Xfine1   N1   F1   VDD dco_fine
Xfine2   P2   F2   VDD dco_fine
Xfine3   N2   F3   VDD dco_fine
Xfine4   CKP  F4   VDD dco_fine
Xfine5   CKN  F5   VDD dco_fine
Xfine6   P1   F6   VDD dco_fine
Xfine7   N1   F7   VDD dco_fine
Xfine8   P2   F8   VDD dco_fine
Xfine9   N2   F9   VDD dco_fine
Xfine10  CKP  F10  VDD dco_fine
Xfine11  CKN  F11  VDD dco_fine
Xfine12  P1   F12  VDD dco_fine
Xfine13  N1   F13  VDD dco_fine
Xfine14  P2   F14  VDD dco_fine
Xfine15  N2   F15  VDD dco_fine
Xfine16  CKP  F16  VDD dco_fine
Xfine17  CKN  F17  VDD dco_fine
Xfine18  P1   F18  VDD dco_fine
Xfine19  N1   F19  VDD dco_fine
Xfine20  P2   F20  VDD dco_fine
Xfine21  N2   F21  VDD dco_fine
Xfine22  CKP  F22  VDD dco_fine
Xfine23  CKN  F23  VDD dco_fine
Xfine24  P1   F24  VDD dco_fine
Xfine25  N1   F25  VDD dco_fine
Xfine26  P2   F26  VDD dco_fine
Xfine27  N2   F27  VDD dco_fine
Xfine28  CKP  F28  VDD dco_fine
Xfine29  CKN  F29  VDD dco_fine
Xfine30  P1   F30  VDD dco_fine
Xfine31  N1   F31  VDD dco_fine
Xfine32  P2   F32  VDD dco_fine
Xfine33  N2   F33  VDD dco_fine
Xfine34  CKP  F34  VDD dco_fine
Xfine35  CKN  F35  VDD dco_fine
Xfine36  P1   F36  VDD dco_fine
Xfine37  N1   F37  VDD dco_fine
Xfine38  P2   F38  VDD dco_fine
Xfine39  N2   F39  VDD dco_fine
Xfine40  CKP  F40  VDD dco_fine
Xfine41  CKN  F41  VDD dco_fine
Xfine42  P1   F42  VDD dco_fine
Xfine43  N1   F43  VDD dco_fine
Xfine44  P2   F44  VDD dco_fine
Xfine45  N2   F45  VDD dco_fine
Xfine46  CKP  F46  VDD dco_fine
Xfine47  CKN  F47  VDD dco_fine
Xfine48  P1   F48  VDD dco_fine
Xfine49  N1   F49  VDD dco_fine
Xfine50  P2   F50  VDD dco_fine
Xfine51  N2   F51  VDD dco_fine
Xfine52  CKP  F52  VDD dco_fine
Xfine53  CKN  F53  VDD dco_fine
Xfine54  P1   F54  VDD dco_fine
Xfine55  N1   F55  VDD dco_fine
Xfine56  P2   F56  VDD dco_fine
Xfine57  N2   F57  VDD dco_fine
Xfine58  CKP  F58  VDD dco_fine
Xfine59  CKN  F59  VDD dco_fine
Xfine60  P1   F60  VDD dco_fine
Xfine61  N1   F61  VDD dco_fine
Xfine62  P2   F62  VDD dco_fine
Xfine63  N2   F63  VDD dco_fine
.ends dco
