v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tdc_arbiter.sch   Edge latches and sign arbiter} -420 -560 0 0 0.4 0.4 {}
C {blare/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=AB}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=A}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {weak keeper} 150 -8 0 0 0.2 0.2 {}
C {blare/nfet.sym} 0 100 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=AB}
C {lab_pin.sym} 20 130 0 1 {name=l6 lab=KA}
C {lab_pin.sym} -20 100 0 0 {name=l7 lab=A}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=VSS}
T {weak keeper} 150 92 0 0 0.2 0.2 {}
C {blare/nfet.sym} 0 200 0 0 {name=N3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 170 0 1 {name=l9 lab=KA}
C {lab_pin.sym} 20 230 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} -20 200 0 0 {name=l11 lab=RSTN}
C {lab_pin.sym} 20 200 0 1 {name=l12 lab=VSS}
T {opens the keeper in reset} 150 192 0 0 0.2 0.2 {}
C {blare/pfet.sym} 420 0 0 0 {name=N4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 440 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 440 30 0 1 {name=l14 lab=AB}
C {lab_pin.sym} 400 0 0 0 {name=l15 lab=RSTN}
C {lab_pin.sym} 440 0 0 1 {name=l16 lab=VDD}
T {resets the latch} 570 -8 0 0 0.2 0.2 {}
C {blare/nfet.sym} 420 100 0 0 {name=N5 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 440 70 0 1 {name=l17 lab=AB}
C {lab_pin.sym} 440 130 0 1 {name=l18 lab=XA}
C {lab_pin.sym} 400 100 0 0 {name=l19 lab=REF}
C {lab_pin.sym} 440 100 0 1 {name=l20 lab=VSS}
T {with N6 beats the keeper} 570 92 0 0 0.2 0.2 {}
C {blare/nfet.sym} 420 200 0 0 {name=N6 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 440 170 0 1 {name=l21 lab=XA}
C {lab_pin.sym} 440 230 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 400 200 0 0 {name=l23 lab=RSTN}
C {lab_pin.sym} 440 200 0 1 {name=l24 lab=VSS}
T {input off in reset, as N14} 570 192 0 0 0.2 0.2 {}
C {blare/pfet.sym} 840 0 0 0 {name=N7 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 860 -30 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 860 30 0 1 {name=l26 lab=A}
C {lab_pin.sym} 820 0 0 0 {name=l27 lab=AB}
C {lab_pin.sym} 860 0 0 1 {name=l28 lab=VDD}
T {drives the pulse gates} 990 -8 0 0 0.2 0.2 {}
C {blare/nfet.sym} 840 100 0 0 {name=N8 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 860 70 0 1 {name=l29 lab=A}
C {lab_pin.sym} 860 130 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 820 100 0 0 {name=l31 lab=AB}
C {lab_pin.sym} 860 100 0 1 {name=l32 lab=VSS}
T {drives the pulse gates} 990 92 0 0 0.2 0.2 {}
C {blare/pfet.sym} 1260 0 0 0 {name=N9 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1280 -30 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1280 30 0 1 {name=l34 lab=BB}
C {lab_pin.sym} 1240 0 0 0 {name=l35 lab=B}
C {lab_pin.sym} 1280 0 0 1 {name=l36 lab=VDD}
T {weak keeper} 1410 -8 0 0 0.2 0.2 {}
C {blare/nfet.sym} 1260 100 0 0 {name=N10 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1280 70 0 1 {name=l37 lab=BB}
C {lab_pin.sym} 1280 130 0 1 {name=l38 lab=KB}
C {lab_pin.sym} 1240 100 0 0 {name=l39 lab=B}
C {lab_pin.sym} 1280 100 0 1 {name=l40 lab=VSS}
T {weak keeper} 1410 92 0 0 0.2 0.2 {}
C {blare/nfet.sym} 1260 200 0 0 {name=N11 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1280 170 0 1 {name=l41 lab=KB}
C {lab_pin.sym} 1280 230 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 1240 200 0 0 {name=l43 lab=RSTN}
C {lab_pin.sym} 1280 200 0 1 {name=l44 lab=VSS}
T {opens the keeper in reset} 1410 192 0 0 0.2 0.2 {}
C {blare/pfet.sym} 1680 0 0 0 {name=N12 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1700 -30 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1700 30 0 1 {name=l46 lab=BB}
C {lab_pin.sym} 1660 0 0 0 {name=l47 lab=RSTN}
C {lab_pin.sym} 1700 0 0 1 {name=l48 lab=VDD}
T {resets the latch} 1830 -8 0 0 0.2 0.2 {}
C {blare/nfet.sym} 1680 100 0 0 {name=N13 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1700 70 0 1 {name=l49 lab=BB}
C {lab_pin.sym} 1700 130 0 1 {name=l50 lab=XB}
C {lab_pin.sym} 1660 100 0 0 {name=l51 lab=FB}
C {lab_pin.sym} 1700 100 0 1 {name=l52 lab=VSS}
T {with N14 beats the keeper} 1830 92 0 0 0.2 0.2 {}
C {blare/nfet.sym} 1680 200 0 0 {name=N14 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1700 170 0 1 {name=l53 lab=XB}
C {lab_pin.sym} 1700 230 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 1660 200 0 0 {name=l55 lab=EN}
C {lab_pin.sym} 1700 200 0 1 {name=l56 lab=VSS}
T {input off in reset or while FB is stale} 1830 192 0 0 0.2 0.2 {}
C {blare/pfet.sym} 2100 0 0 0 {name=N15 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2120 -30 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 2120 30 0 1 {name=l58 lab=B}
C {lab_pin.sym} 2080 0 0 0 {name=l59 lab=BB}
C {lab_pin.sym} 2120 0 0 1 {name=l60 lab=VDD}
T {drives the pulse gates} 2250 -8 0 0 0.2 0.2 {}
C {blare/nfet.sym} 2100 100 0 0 {name=N16 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2120 70 0 1 {name=l61 lab=B}
C {lab_pin.sym} 2120 130 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 2080 100 0 0 {name=l63 lab=BB}
C {lab_pin.sym} 2120 100 0 1 {name=l64 lab=VSS}
T {drives the pulse gates} 2250 92 0 0 0.2 0.2 {}
C {blare/pfet.sym} 2520 0 0 0 {name=N17 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2540 -30 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 2540 30 0 1 {name=l66 lab=ARM}
C {lab_pin.sym} 2500 0 0 0 {name=l67 lab=FB}
C {lab_pin.sym} 2540 0 0 1 {name=l68 lab=VDD}
T {arms while FB is low, beats N23} 2670 -8 0 0 0.2 0.2 {}
C {blare/nfet.sym} 2520 100 0 0 {name=N18 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2540 70 0 1 {name=l69 lab=ARM}
C {lab_pin.sym} 2540 130 0 1 {name=l70 lab=Y1}
C {lab_pin.sym} 2500 100 0 0 {name=l71 lab=FB}
C {lab_pin.sym} 2540 100 0 1 {name=l72 lab=VSS}
T {disarms once FB has set B with REF high} 2670 92 0 0 0.2 0.2 {}
C {blare/nfet.sym} 2520 200 0 0 {name=N19 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2540 170 0 1 {name=l73 lab=Y1}
C {lab_pin.sym} 2540 230 0 1 {name=l74 lab=Y2}
C {lab_pin.sym} 2500 200 0 0 {name=l75 lab=REF}
C {lab_pin.sym} 2540 200 0 1 {name=l76 lab=VSS}
T {disarms once FB has set B with REF high} 2670 192 0 0 0.2 0.2 {}
C {blare/nfet.sym} 2520 300 0 0 {name=N20 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2540 270 0 1 {name=l77 lab=Y2}
C {lab_pin.sym} 2540 330 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 2500 300 0 0 {name=l79 lab=B}
C {lab_pin.sym} 2540 300 0 1 {name=l80 lab=VSS}
T {disarms once FB has set B with REF high} 2670 292 0 0 0.2 0.2 {}
C {blare/pfet.sym} 2940 0 0 0 {name=N21 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2960 -30 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 2960 30 0 1 {name=l82 lab=Y3}
C {lab_pin.sym} 2920 0 0 0 {name=l83 lab=ARMB}
C {lab_pin.sym} 2960 0 0 1 {name=l84 lab=VDD}
T {keeper, cut by REF so N18 to N20 need not beat it} 3090 -8 0 0 0.2 0.2 {}
C {blare/pfet.sym} 2940 100 0 0 {name=N22 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2960 70 0 1 {name=l85 lab=Y3}
C {lab_pin.sym} 2960 130 0 1 {name=l86 lab=ARM}
C {lab_pin.sym} 2920 100 0 0 {name=l87 lab=REF}
C {lab_pin.sym} 2960 100 0 1 {name=l88 lab=VDD}
T {keeper, cut by REF so N18 to N20 need not beat it} 3090 92 0 0 0.2 0.2 {}
C {blare/nfet.sym} 2940 200 0 0 {name=N23 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2960 170 0 1 {name=l89 lab=ARM}
C {lab_pin.sym} 2960 230 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 2920 200 0 0 {name=l91 lab=ARMB}
C {lab_pin.sym} 2960 200 0 1 {name=l92 lab=VSS}
T {weak keeper} 3090 192 0 0 0.2 0.2 {}
C {blare/pfet.sym} 3360 0 0 0 {name=N24 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3380 -30 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 3380 30 0 1 {name=l94 lab=ARMB}
C {lab_pin.sym} 3340 0 0 0 {name=l95 lab=ARM}
C {lab_pin.sym} 3380 0 0 1 {name=l96 lab=VDD}
T {keeper inverter} 3510 -8 0 0 0.2 0.2 {}
C {blare/nfet.sym} 3360 100 0 0 {name=N25 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3380 70 0 1 {name=l97 lab=ARMB}
C {lab_pin.sym} 3380 130 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 3340 100 0 0 {name=l99 lab=ARM}
C {lab_pin.sym} 3380 100 0 1 {name=l100 lab=VSS}
T {keeper inverter} 3510 92 0 0 0.2 0.2 {}
C {blare/pfet.sym} 3780 0 0 0 {name=N26 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3800 -30 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 3800 30 0 1 {name=l102 lab=Z}
C {lab_pin.sym} 3760 0 0 0 {name=l103 lab=ARMB}
C {lab_pin.sym} 3800 0 0 1 {name=l104 lab=VDD}
T {enable, static during a conversion} 3930 -8 0 0 0.2 0.2 {}
C {blare/pfet.sym} 3780 100 0 0 {name=N27 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3800 70 0 1 {name=l105 lab=Z}
C {lab_pin.sym} 3800 130 0 1 {name=l106 lab=EN}
C {lab_pin.sym} 3760 100 0 0 {name=l107 lab=RST}
C {lab_pin.sym} 3800 100 0 1 {name=l108 lab=VDD}
T {enable, static during a conversion} 3930 92 0 0 0.2 0.2 {}
C {blare/nfet.sym} 3780 200 0 0 {name=N28 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3800 170 0 1 {name=l109 lab=EN}
C {lab_pin.sym} 3800 230 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 3760 200 0 0 {name=l111 lab=ARMB}
C {lab_pin.sym} 3800 200 0 1 {name=l112 lab=VSS}
T {enable} 3930 192 0 0 0.2 0.2 {}
C {blare/nfet.sym} 4200 0 0 0 {name=N29 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4220 -30 0 1 {name=l113 lab=EN}
C {lab_pin.sym} 4220 30 0 1 {name=l114 lab=VSS}
C {lab_pin.sym} 4180 0 0 0 {name=l115 lab=RST}
C {lab_pin.sym} 4220 0 0 1 {name=l116 lab=VSS}
T {enable} 4350 -8 0 0 0.2 0.2 {}
C {blare/pfet.sym} 4620 0 0 0 {name=N30 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4640 -30 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 4640 30 0 1 {name=l118 lab=G1}
C {lab_pin.sym} 4600 0 0 0 {name=l119 lab=A}
C {lab_pin.sym} 4640 0 0 1 {name=l120 lab=VDD}
T {equal to N34 for a fair race} 4770 -8 0 0 0.2 0.2 {}
C {blare/nfet.sym} 4620 100 0 0 {name=N31 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4640 70 0 1 {name=l121 lab=G1}
C {lab_pin.sym} 4640 130 0 1 {name=l122 lab=X1}
C {lab_pin.sym} 4600 100 0 0 {name=l123 lab=A}
C {lab_pin.sym} 4640 100 0 1 {name=l124 lab=VSS}
T {equal to N35 for a fair race} 4770 92 0 0 0.2 0.2 {}
C {blare/nfet.sym} 4620 200 0 0 {name=N32 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4640 170 0 1 {name=l125 lab=X1}
C {lab_pin.sym} 4640 230 0 1 {name=l126 lab=VSS}
C {lab_pin.sym} 4600 200 0 0 {name=l127 lab=SIGN}
C {lab_pin.sym} 4640 200 0 1 {name=l128 lab=VSS}
T {equal to N36 for a fair race} 4770 192 0 0 0.2 0.2 {}
C {blare/pfet.sym} 5040 0 0 0 {name=N33 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 5060 -30 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 5060 30 0 1 {name=l130 lab=G1}
C {lab_pin.sym} 5020 0 0 0 {name=l131 lab=SIGN}
C {lab_pin.sym} 5060 0 0 1 {name=l132 lab=VDD}
T {equal to N37 for a fair race} 5190 -8 0 0 0.2 0.2 {}
C {blare/pfet.sym} 5460 0 0 0 {name=N34 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 5480 -30 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 5480 30 0 1 {name=l134 lab=SIGN}
C {lab_pin.sym} 5440 0 0 0 {name=l135 lab=B}
C {lab_pin.sym} 5480 0 0 1 {name=l136 lab=VDD}
T {equal to N30 for a fair race} 5610 -8 0 0 0.2 0.2 {}
C {blare/nfet.sym} 5460 100 0 0 {name=N35 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 5480 70 0 1 {name=l137 lab=SIGN}
C {lab_pin.sym} 5480 130 0 1 {name=l138 lab=X2}
C {lab_pin.sym} 5440 100 0 0 {name=l139 lab=B}
C {lab_pin.sym} 5480 100 0 1 {name=l140 lab=VSS}
T {equal to N31 for a fair race} 5610 92 0 0 0.2 0.2 {}
C {blare/nfet.sym} 5460 200 0 0 {name=N36 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 5480 170 0 1 {name=l141 lab=X2}
C {lab_pin.sym} 5480 230 0 1 {name=l142 lab=VSS}
C {lab_pin.sym} 5440 200 0 0 {name=l143 lab=G1}
C {lab_pin.sym} 5480 200 0 1 {name=l144 lab=VSS}
T {equal to N32 for a fair race} 5610 192 0 0 0.2 0.2 {}
C {blare/pfet.sym} 5880 0 0 0 {name=N37 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 5900 -30 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} 5900 30 0 1 {name=l146 lab=SIGN}
C {lab_pin.sym} 5860 0 0 0 {name=l147 lab=G1}
C {lab_pin.sym} 5900 0 0 1 {name=l148 lab=VDD}
T {equal to N33 for a fair race} 6030 -8 0 0 0.2 0.2 {}
C {blare/nfet.sym} 6300 0 0 0 {name=N38 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 6320 -30 0 1 {name=l149 lab=VSS}
C {lab_pin.sym} 6320 30 0 1 {name=l150 lab=VSS}
C {lab_pin.sym} 6280 0 0 0 {name=l151 lab=G1}
C {lab_pin.sym} 6320 0 0 1 {name=l152 lab=VSS}
T {gate load like the SIGN load} 6450 -8 0 0 0.2 0.2 {}
C {ipin.sym} -400 -460 0 0 {name=p1 lab=REF}
C {ipin.sym} -400 -420 0 0 {name=p2 lab=FB}
C {ipin.sym} -400 -380 0 0 {name=p3 lab=RST}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=RSTN}
C {opin.sym} -400 -300 0 0 {name=p5 lab=A}
C {opin.sym} -400 -260 0 0 {name=p6 lab=B}
C {opin.sym} -400 -220 0 0 {name=p7 lab=SIGN}
C {iopin.sym} -400 -180 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 -140 0 0 {name=p9 lab=VSS}
