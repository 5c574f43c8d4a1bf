v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {weak ratioed pull-up} -60 50 0 0 0.2 0.2 {}
C {blare/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=X}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=next0}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {beats the pull-up} 260 50 0 0 0.2 0.2 {}
C {blare/nfet.sym} 320 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 300 0 0 0 {name=l5 lab=q2_b}
C {lab_pin.sym} 340 -30 0 1 {name=l6 lab=next0}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=VSS}
T {beats the pull-up} 580 50 0 0 0.2 0.2 {}
C {blare/nfet.sym} 640 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 620 0 0 0 {name=l9 lab=Q0}
C {lab_pin.sym} 660 -30 0 1 {name=l10 lab=next0}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=b0_down1}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=VSS}
T {beats the pull-up} 900 50 0 0 0.2 0.2 {}
C {blare/nfet.sym} 960 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 940 0 0 0 {name=l13 lab=Q1}
C {lab_pin.sym} 980 -30 0 1 {name=l14 lab=b0_down1}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=VSS}
T {precharge only} 1220 50 0 0 0.2 0.2 {}
C {blare/pfet.sym} 1280 0 0 0 {name=N5 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1260 0 0 0 {name=l17 lab=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 1300 30 0 1 {name=l19 lab=b0_stage2}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=VDD}
T {minimum, light load} -60 270 0 0 0.2 0.2 {}
C {blare/nfet.sym} 0 220 0 0 {name=N6 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -20 220 0 0 {name=l21 lab=next0}
C {lab_pin.sym} 20 190 0 1 {name=l22 lab=b0_stage2}
C {lab_pin.sym} 20 250 0 1 {name=l23 lab=b0_down2}
C {lab_pin.sym} 20 220 0 1 {name=l24 lab=VSS}
T {minimum, light load} 260 270 0 0 0.2 0.2 {}
C {blare/nfet.sym} 320 220 0 0 {name=N7 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 300 220 0 0 {name=l25 lab=X}
C {lab_pin.sym} 340 190 0 1 {name=l26 lab=b0_down2}
C {lab_pin.sym} 340 250 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 340 220 0 1 {name=l28 lab=VSS}
T {minimum, light load} 580 270 0 0 0.2 0.2 {}
C {blare/pfet.sym} 640 220 0 0 {name=N8 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 220 0 0 {name=l29 lab=b0_stage2}
C {lab_pin.sym} 660 190 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 660 250 0 1 {name=l31 lab=Q0}
C {lab_pin.sym} 660 220 0 1 {name=l32 lab=VDD}
T {minimum, light load} 900 270 0 0 0.2 0.2 {}
C {blare/nfet.sym} 960 220 0 0 {name=N9 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 940 220 0 0 {name=l33 lab=X}
C {lab_pin.sym} 980 190 0 1 {name=l34 lab=Q0}
C {lab_pin.sym} 980 250 0 1 {name=l35 lab=b0_down3}
C {lab_pin.sym} 980 220 0 1 {name=l36 lab=VSS}
T {minimum, light load} 1220 270 0 0 0.2 0.2 {}
C {blare/nfet.sym} 1280 220 0 0 {name=N10 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1260 220 0 0 {name=l37 lab=b0_stage2}
C {lab_pin.sym} 1300 190 0 1 {name=l38 lab=b0_down3}
C {lab_pin.sym} 1300 250 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1300 220 0 1 {name=l40 lab=VSS}
T {weak ratioed pull-up} -60 490 0 0 0.2 0.2 {}
C {blare/pfet.sym} 0 440 0 0 {name=N11 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -20 440 0 0 {name=l41 lab=X}
C {lab_pin.sym} 20 410 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 20 470 0 1 {name=l43 lab=next1}
C {lab_pin.sym} 20 440 0 1 {name=l44 lab=VDD}
T {beats the pull-up} 260 490 0 0 0.2 0.2 {}
C {blare/nfet.sym} 320 440 0 0 {name=N12 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 300 440 0 0 {name=l45 lab=Q1}
C {lab_pin.sym} 340 410 0 1 {name=l46 lab=next1}
C {lab_pin.sym} 340 470 0 1 {name=l47 lab=b1_down1}
C {lab_pin.sym} 340 440 0 1 {name=l48 lab=VSS}
T {beats the pull-up} 580 490 0 0 0.2 0.2 {}
C {blare/nfet.sym} 640 440 0 0 {name=N13 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 620 440 0 0 {name=l49 lab=Q2}
C {lab_pin.sym} 660 410 0 1 {name=l50 lab=b1_down1}
C {lab_pin.sym} 660 470 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 660 440 0 1 {name=l52 lab=VSS}
T {beats the pull-up} 900 490 0 0 0.2 0.2 {}
C {blare/nfet.sym} 960 440 0 0 {name=N14 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 940 440 0 0 {name=l53 lab=next2}
C {lab_pin.sym} 980 410 0 1 {name=l54 lab=b1_down1}
C {lab_pin.sym} 980 470 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 980 440 0 1 {name=l56 lab=VSS}
T {precharge only} 1220 490 0 0 0.2 0.2 {}
C {blare/pfet.sym} 1280 440 0 0 {name=N15 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1260 440 0 0 {name=l57 lab=X}
C {lab_pin.sym} 1300 410 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 1300 470 0 1 {name=l59 lab=b1_stage2}
C {lab_pin.sym} 1300 440 0 1 {name=l60 lab=VDD}
T {minimum, light load} -60 710 0 0 0.2 0.2 {}
C {blare/nfet.sym} 0 660 0 0 {name=N16 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -20 660 0 0 {name=l61 lab=next1}
C {lab_pin.sym} 20 630 0 1 {name=l62 lab=b1_stage2}
C {lab_pin.sym} 20 690 0 1 {name=l63 lab=b1_down2}
C {lab_pin.sym} 20 660 0 1 {name=l64 lab=VSS}
T {minimum, light load} 260 710 0 0 0.2 0.2 {}
C {blare/nfet.sym} 320 660 0 0 {name=N17 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 300 660 0 0 {name=l65 lab=X}
C {lab_pin.sym} 340 630 0 1 {name=l66 lab=b1_down2}
C {lab_pin.sym} 340 690 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 340 660 0 1 {name=l68 lab=VSS}
T {minimum, light load} 580 710 0 0 0.2 0.2 {}
C {blare/pfet.sym} 640 660 0 0 {name=N18 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 660 0 0 {name=l69 lab=b1_stage2}
C {lab_pin.sym} 660 630 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} 660 690 0 1 {name=l71 lab=Q1}
C {lab_pin.sym} 660 660 0 1 {name=l72 lab=VDD}
T {minimum, light load} 900 710 0 0 0.2 0.2 {}
C {blare/nfet.sym} 960 660 0 0 {name=N19 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 940 660 0 0 {name=l73 lab=X}
C {lab_pin.sym} 980 630 0 1 {name=l74 lab=Q1}
C {lab_pin.sym} 980 690 0 1 {name=l75 lab=b1_down3}
C {lab_pin.sym} 980 660 0 1 {name=l76 lab=VSS}
T {minimum, light load} 1220 710 0 0 0.2 0.2 {}
C {blare/nfet.sym} 1280 660 0 0 {name=N20 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1260 660 0 0 {name=l77 lab=b1_stage2}
C {lab_pin.sym} 1300 630 0 1 {name=l78 lab=b1_down3}
C {lab_pin.sym} 1300 690 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1300 660 0 1 {name=l80 lab=VSS}
T {weak ratioed pull-up} -60 930 0 0 0.2 0.2 {}
C {blare/pfet.sym} 0 880 0 0 {name=N21 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -20 880 0 0 {name=l81 lab=X}
C {lab_pin.sym} 20 850 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 20 910 0 1 {name=l83 lab=next2}
C {lab_pin.sym} 20 880 0 1 {name=l84 lab=VDD}
T {beats the pull-up} 260 930 0 0 0.2 0.2 {}
C {blare/nfet.sym} 320 880 0 0 {name=N22 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 300 880 0 0 {name=l85 lab=Q0}
C {lab_pin.sym} 340 850 0 1 {name=l86 lab=next2}
C {lab_pin.sym} 340 910 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 340 880 0 1 {name=l88 lab=VSS}
T {precharge only} 580 930 0 0 0.2 0.2 {}
C {blare/pfet.sym} 640 880 0 0 {name=N23 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 880 0 0 {name=l89 lab=X}
C {lab_pin.sym} 660 850 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} 660 910 0 1 {name=l91 lab=b2_stage2}
C {lab_pin.sym} 660 880 0 1 {name=l92 lab=VDD}
T {minimum, light load} 900 930 0 0 0.2 0.2 {}
C {blare/nfet.sym} 960 880 0 0 {name=N24 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 940 880 0 0 {name=l93 lab=next2}
C {lab_pin.sym} 980 850 0 1 {name=l94 lab=b2_stage2}
C {lab_pin.sym} 980 910 0 1 {name=l95 lab=b2_down2}
C {lab_pin.sym} 980 880 0 1 {name=l96 lab=VSS}
T {minimum, light load} 1220 930 0 0 0.2 0.2 {}
C {blare/nfet.sym} 1280 880 0 0 {name=N25 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1260 880 0 0 {name=l97 lab=X}
C {lab_pin.sym} 1300 850 0 1 {name=l98 lab=b2_down2}
C {lab_pin.sym} 1300 910 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 1300 880 0 1 {name=l100 lab=VSS}
T {minimum, light load} -60 1150 0 0 0.2 0.2 {}
C {blare/pfet.sym} 0 1100 0 0 {name=N26 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -20 1100 0 0 {name=l101 lab=b2_stage2}
C {lab_pin.sym} 20 1070 0 1 {name=l102 lab=VDD}
C {lab_pin.sym} 20 1130 0 1 {name=l103 lab=Q2}
C {lab_pin.sym} 20 1100 0 1 {name=l104 lab=VDD}
T {minimum, light load} 260 1150 0 0 0.2 0.2 {}
C {blare/nfet.sym} 320 1100 0 0 {name=N27 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 300 1100 0 0 {name=l105 lab=X}
C {lab_pin.sym} 340 1070 0 1 {name=l106 lab=Q2}
C {lab_pin.sym} 340 1130 0 1 {name=l107 lab=b2_down3}
C {lab_pin.sym} 340 1100 0 1 {name=l108 lab=VSS}
T {minimum, light load} 580 1150 0 0 0.2 0.2 {}
C {blare/nfet.sym} 640 1100 0 0 {name=N28 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 1100 0 0 {name=l109 lab=b2_stage2}
C {lab_pin.sym} 660 1070 0 1 {name=l110 lab=b2_down3}
C {lab_pin.sym} 660 1130 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 660 1100 0 1 {name=l112 lab=VSS}
T {minimum, light load} 900 1150 0 0 0.2 0.2 {}
C {blare/pfet.sym} 960 1100 0 0 {name=N29 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 940 1100 0 0 {name=l113 lab=Q2}
C {lab_pin.sym} 980 1070 0 1 {name=l114 lab=VDD}
C {lab_pin.sym} 980 1130 0 1 {name=l115 lab=q2_b}
C {lab_pin.sym} 980 1100 0 1 {name=l116 lab=VDD}
T {minimum, light load} 1220 1150 0 0 0.2 0.2 {}
C {blare/nfet.sym} 1280 1100 0 0 {name=N30 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1260 1100 0 0 {name=l117 lab=Q2}
C {lab_pin.sym} 1300 1070 0 1 {name=l118 lab=q2_b}
C {lab_pin.sym} 1300 1130 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1300 1100 0 1 {name=l120 lab=VSS}
T {holds Q0 low while held} -60 1370 0 0 0.2 0.2 {}
C {blare/pfet.sym} 0 1320 0 0 {name=N31 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -20 1320 0 0 {name=l121 lab=RUN}
C {lab_pin.sym} 20 1290 0 1 {name=l122 lab=VDD}
C {lab_pin.sym} 20 1350 0 1 {name=l123 lab=b0_stage2}
C {lab_pin.sym} 20 1320 0 1 {name=l124 lab=VDD}
T {keeps the Q0 evaluate path off} 260 1370 0 0 0.2 0.2 {}
C {blare/nfet.sym} 320 1320 0 0 {name=N32 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 300 1320 0 0 {name=l125 lab=HOLD}
C {lab_pin.sym} 340 1290 0 1 {name=l126 lab=next0}
C {lab_pin.sym} 340 1350 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 340 1320 0 1 {name=l128 lab=VSS}
T {holds Q1 high while held} 580 1370 0 0 0.2 0.2 {}
C {blare/nfet.sym} 640 1320 0 0 {name=N33 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 1320 0 0 {name=l129 lab=HOLD}
C {lab_pin.sym} 660 1290 0 1 {name=l130 lab=b1_stage2}
C {lab_pin.sym} 660 1350 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 660 1320 0 1 {name=l132 lab=VSS}
T {weak ratioed pull-up} 900 1370 0 0 0.2 0.2 {}
C {blare/pfet.sym} 960 1320 0 0 {name=N34 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 940 1320 0 0 {name=l133 lab=VSS}
C {lab_pin.sym} 980 1290 0 1 {name=l134 lab=VDD}
C {lab_pin.sym} 980 1350 0 1 {name=l135 lab=MCB}
C {lab_pin.sym} 980 1320 0 1 {name=l136 lab=VDD}
T {3-high stack beats the pull-up} 1220 1370 0 0 0.2 0.2 {}
C {blare/nfet.sym} 1280 1320 0 0 {name=N35 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1260 1320 0 0 {name=l137 lab=S2}
C {lab_pin.sym} 1300 1290 0 1 {name=l138 lab=MCB}
C {lab_pin.sym} 1300 1350 0 1 {name=l139 lab=m_select}
C {lab_pin.sym} 1300 1320 0 1 {name=l140 lab=VSS}
T {3-high stack beats the pull-up} -60 1590 0 0 0.2 0.2 {}
C {blare/nfet.sym} 0 1540 0 0 {name=N36 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} -20 1540 0 0 {name=l141 lab=S1}
C {lab_pin.sym} 20 1510 0 1 {name=l142 lab=MCB}
C {lab_pin.sym} 20 1570 0 1 {name=l143 lab=m_one}
C {lab_pin.sym} 20 1540 0 1 {name=l144 lab=VSS}
T {3-high stack beats the pull-up} 260 1590 0 0 0.2 0.2 {}
C {blare/nfet.sym} 320 1540 0 0 {name=N37 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 300 1540 0 0 {name=l145 lab=Q0}
C {lab_pin.sym} 340 1510 0 1 {name=l146 lab=m_one}
C {lab_pin.sym} 340 1570 0 1 {name=l147 lab=m_select}
C {lab_pin.sym} 340 1540 0 1 {name=l148 lab=VSS}
T {3-high stack beats the pull-up} 580 1590 0 0 0.2 0.2 {}
C {blare/nfet.sym} 640 1540 0 0 {name=N38 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 620 1540 0 0 {name=l149 lab=S0}
C {lab_pin.sym} 660 1510 0 1 {name=l150 lab=MCB}
C {lab_pin.sym} 660 1570 0 1 {name=l151 lab=m_zero}
C {lab_pin.sym} 660 1540 0 1 {name=l152 lab=VSS}
T {3-high stack beats the pull-up} 900 1590 0 0 0.2 0.2 {}
C {blare/nfet.sym} 960 1540 0 0 {name=N39 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 940 1540 0 0 {name=l153 lab=next0}
C {lab_pin.sym} 980 1510 0 1 {name=l154 lab=m_zero}
C {lab_pin.sym} 980 1570 0 1 {name=l155 lab=m_select}
C {lab_pin.sym} 980 1540 0 1 {name=l156 lab=VSS}
T {3-high stack beats the pull-up} 1220 1590 0 0 0.2 0.2 {}
C {blare/nfet.sym} 1280 1540 0 0 {name=N40 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1260 1540 0 0 {name=l157 lab=Q1}
C {lab_pin.sym} 1300 1510 0 1 {name=l158 lab=m_select}
C {lab_pin.sym} 1300 1570 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 1300 1540 0 1 {name=l160 lab=VSS}
T {3-high stack, drives retime D} -60 1810 0 0 0.2 0.2 {}
C {blare/pfet.sym} 0 1760 0 0 {name=N41 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 1760 0 0 {name=l161 lab=Q1}
C {lab_pin.sym} 20 1730 0 1 {name=l162 lab=VDD}
C {lab_pin.sym} 20 1790 0 1 {name=l163 lab=t_up1}
C {lab_pin.sym} 20 1760 0 1 {name=l164 lab=VDD}
T {3-high stack, drives retime D} 260 1810 0 0 0.2 0.2 {}
C {blare/pfet.sym} 320 1760 0 0 {name=N42 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 300 1760 0 0 {name=l165 lab=Q2}
C {lab_pin.sym} 340 1730 0 1 {name=l166 lab=t_up1}
C {lab_pin.sym} 340 1790 0 1 {name=l167 lab=t_up2}
C {lab_pin.sym} 340 1760 0 1 {name=l168 lab=VDD}
T {3-high stack, drives retime D} 580 1810 0 0 0.2 0.2 {}
C {blare/pfet.sym} 640 1760 0 0 {name=N43 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 1760 0 0 {name=l169 lab=X}
C {lab_pin.sym} 660 1730 0 1 {name=l170 lab=t_up2}
C {lab_pin.sym} 660 1790 0 1 {name=l171 lab=TC}
C {lab_pin.sym} 660 1760 0 1 {name=l172 lab=VDD}
T {drives retime D} 900 1810 0 0 0.2 0.2 {}
C {blare/nfet.sym} 960 1760 0 0 {name=N44 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 940 1760 0 0 {name=l173 lab=Q1}
C {lab_pin.sym} 980 1730 0 1 {name=l174 lab=TC}
C {lab_pin.sym} 980 1790 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 980 1760 0 1 {name=l176 lab=VSS}
T {drives retime D} 1220 1810 0 0 0.2 0.2 {}
C {blare/nfet.sym} 1280 1760 0 0 {name=N45 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1260 1760 0 0 {name=l177 lab=Q2}
C {lab_pin.sym} 1300 1730 0 1 {name=l178 lab=TC}
C {lab_pin.sym} 1300 1790 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 1300 1760 0 1 {name=l180 lab=VSS}
T {holds Q2 high while held} -60 2030 0 0 0.2 0.2 {}
C {blare/nfet.sym} 0 1980 0 0 {name=N46 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -20 1980 0 0 {name=l181 lab=HOLD}
C {lab_pin.sym} 20 1950 0 1 {name=l182 lab=b2_stage2}
C {lab_pin.sym} 20 2010 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 20 1980 0 1 {name=l184 lab=VSS}
C {ipin.sym} -500 -200 0 0 {name=p1 lab=X}
C {ipin.sym} -500 -260 0 0 {name=p2 lab=S0}
C {ipin.sym} -500 -320 0 0 {name=p3 lab=S1}
C {ipin.sym} -500 -380 0 0 {name=p4 lab=S2}
C {ipin.sym} -500 -440 0 0 {name=p5 lab=RUN}
C {ipin.sym} -500 -500 0 0 {name=p6 lab=HOLD}
C {opin.sym} -500 -560 0 0 {name=p7 lab=Q0}
C {opin.sym} -500 -620 0 0 {name=p8 lab=Q1}
C {opin.sym} -500 -680 0 0 {name=p9 lab=Q2}
C {opin.sym} -500 -740 0 0 {name=p10 lab=MCB}
C {opin.sym} -500 -800 0 0 {name=p11 lab=TC}
C {iopin.sym} -500 -860 0 0 {name=p12 lab=VDD}
C {iopin.sym} -500 -920 0 0 {name=p13 lab=VSS}
