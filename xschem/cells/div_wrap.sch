v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {light CKB load} -60 50 0 0 0.2 0.2 {}
C {blare/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=CKB}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=clock}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {light CKB load} 260 50 0 0 0.2 0.2 {}
C {blare/nfet.sym} 320 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 300 0 0 0 {name=l5 lab=CKB}
C {lab_pin.sym} 340 -30 0 1 {name=l6 lab=clock}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=VSS}
T {minimum, light TC load} 580 50 0 0 0.2 0.2 {}
C {blare/pfet.sym} 640 0 0 0 {name=N3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 0 0 0 {name=l9 lab=TC}
C {lab_pin.sym} 660 -30 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=f_up1}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=VDD}
T {minimum, light load} 900 50 0 0 0.2 0.2 {}
C {blare/pfet.sym} 960 0 0 0 {name=N4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 940 0 0 0 {name=l13 lab=clock}
C {lab_pin.sym} 980 -30 0 1 {name=l14 lab=f_up1}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=f_stage1}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=VDD}
T {minimum, light TC load} 1220 50 0 0 0.2 0.2 {}
C {blare/nfet.sym} 1280 0 0 0 {name=N5 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1260 0 0 0 {name=l17 lab=TC}
C {lab_pin.sym} 1300 -30 0 1 {name=l18 lab=f_stage1}
C {lab_pin.sym} 1300 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=VSS}
T {precharge only} -60 270 0 0 0.2 0.2 {}
C {blare/pfet.sym} 0 220 0 0 {name=N6 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -20 220 0 0 {name=l21 lab=clock}
C {lab_pin.sym} 20 190 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 20 250 0 1 {name=l23 lab=f_stage2}
C {lab_pin.sym} 20 220 0 1 {name=l24 lab=VDD}
T {fast evaluate} 260 270 0 0 0.2 0.2 {}
C {blare/nfet.sym} 320 220 0 0 {name=N7 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 300 220 0 0 {name=l25 lab=f_stage1}
C {lab_pin.sym} 340 190 0 1 {name=l26 lab=f_stage2}
C {lab_pin.sym} 340 250 0 1 {name=l27 lab=f_down2}
C {lab_pin.sym} 340 220 0 1 {name=l28 lab=VSS}
T {fast evaluate} 580 270 0 0 0.2 0.2 {}
C {blare/nfet.sym} 640 220 0 0 {name=N8 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 220 0 0 {name=l29 lab=clock}
C {lab_pin.sym} 660 190 0 1 {name=l30 lab=f_down2}
C {lab_pin.sym} 660 250 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 660 220 0 1 {name=l32 lab=VSS}
T {minimum, light load} 900 270 0 0 0.2 0.2 {}
C {blare/pfet.sym} 960 220 0 0 {name=N9 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 940 220 0 0 {name=l33 lab=f_stage2}
C {lab_pin.sym} 980 190 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 980 250 0 1 {name=l35 lab=wrap_b}
C {lab_pin.sym} 980 220 0 1 {name=l36 lab=VDD}
T {minimum, light load} 1220 270 0 0 0.2 0.2 {}
C {blare/nfet.sym} 1280 220 0 0 {name=N10 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1260 220 0 0 {name=l37 lab=clock}
C {lab_pin.sym} 1300 190 0 1 {name=l38 lab=wrap_b}
C {lab_pin.sym} 1300 250 0 1 {name=l39 lab=f_down3}
C {lab_pin.sym} 1300 220 0 1 {name=l40 lab=VSS}
T {minimum, light load} -60 490 0 0 0.2 0.2 {}
C {blare/nfet.sym} 0 440 0 0 {name=N11 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -20 440 0 0 {name=l41 lab=f_stage2}
C {lab_pin.sym} 20 410 0 1 {name=l42 lab=f_down3}
C {lab_pin.sym} 20 470 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 20 440 0 1 {name=l44 lab=VSS}
T {clocks four counter bits} 260 490 0 0 0.2 0.2 {}
C {blare/pfet.sym} 320 440 0 0 {name=N12 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 300 440 0 0 {name=l45 lab=wrap_b}
C {lab_pin.sym} 340 410 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 340 470 0 1 {name=l47 lab=wrap}
C {lab_pin.sym} 340 440 0 1 {name=l48 lab=VDD}
T {clocks four counter bits} 580 490 0 0 0.2 0.2 {}
C {blare/nfet.sym} 640 440 0 0 {name=N13 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 440 0 0 {name=l49 lab=wrap_b}
C {lab_pin.sym} 660 410 0 1 {name=l50 lab=wrap}
C {lab_pin.sym} 660 470 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 660 440 0 1 {name=l52 lab=VSS}
T {minimum, light load} 900 490 0 0 0.2 0.2 {}
C {blare/pfet.sym} 960 440 0 0 {name=N14 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 940 440 0 0 {name=l53 lab=count0}
C {lab_pin.sym} 980 410 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 980 470 0 1 {name=l55 lab=b0_up1}
C {lab_pin.sym} 980 440 0 1 {name=l56 lab=VDD}
T {minimum, light load} 1220 490 0 0 0.2 0.2 {}
C {blare/pfet.sym} 1280 440 0 0 {name=N15 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1260 440 0 0 {name=l57 lab=wrap}
C {lab_pin.sym} 1300 410 0 1 {name=l58 lab=b0_up1}
C {lab_pin.sym} 1300 470 0 1 {name=l59 lab=b0_stage1}
C {lab_pin.sym} 1300 440 0 1 {name=l60 lab=VDD}
T {minimum, light load} -60 710 0 0 0.2 0.2 {}
C {blare/nfet.sym} 0 660 0 0 {name=N16 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -20 660 0 0 {name=l61 lab=count0}
C {lab_pin.sym} 20 630 0 1 {name=l62 lab=b0_stage1}
C {lab_pin.sym} 20 690 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 20 660 0 1 {name=l64 lab=VSS}
T {precharge only} 260 710 0 0 0.2 0.2 {}
C {blare/pfet.sym} 320 660 0 0 {name=N17 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 300 660 0 0 {name=l65 lab=wrap}
C {lab_pin.sym} 340 630 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 340 690 0 1 {name=l67 lab=b0_stage2}
C {lab_pin.sym} 340 660 0 1 {name=l68 lab=VDD}
T {minimum, light load} 580 710 0 0 0.2 0.2 {}
C {blare/nfet.sym} 640 660 0 0 {name=N18 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 660 0 0 {name=l69 lab=b0_stage1}
C {lab_pin.sym} 660 630 0 1 {name=l70 lab=b0_stage2}
C {lab_pin.sym} 660 690 0 1 {name=l71 lab=b0_down2}
C {lab_pin.sym} 660 660 0 1 {name=l72 lab=VSS}
T {minimum, light load} 900 710 0 0 0.2 0.2 {}
C {blare/nfet.sym} 960 660 0 0 {name=N19 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 940 660 0 0 {name=l73 lab=wrap}
C {lab_pin.sym} 980 630 0 1 {name=l74 lab=b0_down2}
C {lab_pin.sym} 980 690 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 980 660 0 1 {name=l76 lab=VSS}
T {minimum, light load} 1220 710 0 0 0.2 0.2 {}
C {blare/pfet.sym} 1280 660 0 0 {name=N20 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1260 660 0 0 {name=l77 lab=b0_stage2}
C {lab_pin.sym} 1300 630 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 1300 690 0 1 {name=l79 lab=count0}
C {lab_pin.sym} 1300 660 0 1 {name=l80 lab=VDD}
T {minimum, light load} -60 930 0 0 0.2 0.2 {}
C {blare/nfet.sym} 0 880 0 0 {name=N21 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -20 880 0 0 {name=l81 lab=wrap}
C {lab_pin.sym} 20 850 0 1 {name=l82 lab=count0}
C {lab_pin.sym} 20 910 0 1 {name=l83 lab=b0_down3}
C {lab_pin.sym} 20 880 0 1 {name=l84 lab=VSS}
T {minimum, light load} 260 930 0 0 0.2 0.2 {}
C {blare/nfet.sym} 320 880 0 0 {name=N22 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 300 880 0 0 {name=l85 lab=b0_stage2}
C {lab_pin.sym} 340 850 0 1 {name=l86 lab=b0_down3}
C {lab_pin.sym} 340 910 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 340 880 0 1 {name=l88 lab=VSS}
T {static drive for the capture latch} 580 930 0 0 0.2 0.2 {}
C {blare/pfet.sym} 640 880 0 0 {name=N23 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 880 0 0 {name=l89 lab=count0}
C {lab_pin.sym} 660 850 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} 660 910 0 1 {name=l91 lab=WB0}
C {lab_pin.sym} 660 880 0 1 {name=l92 lab=VDD}
T {static drive for the capture latch} 900 930 0 0 0.2 0.2 {}
C {blare/nfet.sym} 960 880 0 0 {name=N24 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 940 880 0 0 {name=l93 lab=count0}
C {lab_pin.sym} 980 850 0 1 {name=l94 lab=WB0}
C {lab_pin.sym} 980 910 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 980 880 0 1 {name=l96 lab=VSS}
T {minimum, a whole cycle to settle} 1220 930 0 0 0.2 0.2 {}
C {blare/pfet.sym} 1280 880 0 0 {name=N25 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1260 880 0 0 {name=l97 lab=count1}
C {lab_pin.sym} 1300 850 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} 1300 910 0 1 {name=l99 lab=b1_zeros_up}
C {lab_pin.sym} 1300 880 0 1 {name=l100 lab=VDD}
T {minimum, a whole cycle to settle} -60 1150 0 0 0.2 0.2 {}
C {blare/pfet.sym} 0 1100 0 0 {name=N26 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -20 1100 0 0 {name=l101 lab=count0}
C {lab_pin.sym} 20 1070 0 1 {name=l102 lab=b1_zeros_up}
C {lab_pin.sym} 20 1130 0 1 {name=l103 lab=b1_zeros}
C {lab_pin.sym} 20 1100 0 1 {name=l104 lab=VDD}
T {minimum, a whole cycle to settle} 260 1150 0 0 0.2 0.2 {}
C {blare/nfet.sym} 320 1100 0 0 {name=N27 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 300 1100 0 0 {name=l105 lab=count1}
C {lab_pin.sym} 340 1070 0 1 {name=l106 lab=b1_zeros}
C {lab_pin.sym} 340 1130 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 340 1100 0 1 {name=l108 lab=VSS}
T {minimum, a whole cycle to settle} 580 1150 0 0 0.2 0.2 {}
C {blare/nfet.sym} 640 1100 0 0 {name=N28 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 1100 0 0 {name=l109 lab=count0}
C {lab_pin.sym} 660 1070 0 1 {name=l110 lab=b1_zeros}
C {lab_pin.sym} 660 1130 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 660 1100 0 1 {name=l112 lab=VSS}
T {minimum, a whole cycle to settle} 900 1150 0 0 0.2 0.2 {}
C {blare/pfet.sym} 960 1100 0 0 {name=N29 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 940 1100 0 0 {name=l113 lab=count1}
C {lab_pin.sym} 980 1070 0 1 {name=l114 lab=VDD}
C {lab_pin.sym} 980 1130 0 1 {name=l115 lab=b1_up1}
C {lab_pin.sym} 980 1100 0 1 {name=l116 lab=VDD}
T {minimum, a whole cycle to settle} 1220 1150 0 0 0.2 0.2 {}
C {blare/pfet.sym} 1280 1100 0 0 {name=N30 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1260 1100 0 0 {name=l117 lab=count0}
C {lab_pin.sym} 1300 1070 0 1 {name=l118 lab=VDD}
C {lab_pin.sym} 1300 1130 0 1 {name=l119 lab=b1_up1}
C {lab_pin.sym} 1300 1100 0 1 {name=l120 lab=VDD}
T {minimum, a whole cycle to settle} -60 1370 0 0 0.2 0.2 {}
C {blare/pfet.sym} 0 1320 0 0 {name=N31 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -20 1320 0 0 {name=l121 lab=b1_zeros}
C {lab_pin.sym} 20 1290 0 1 {name=l122 lab=b1_up1}
C {lab_pin.sym} 20 1350 0 1 {name=l123 lab=b1_up2}
C {lab_pin.sym} 20 1320 0 1 {name=l124 lab=VDD}
T {minimum, light load} 260 1370 0 0 0.2 0.2 {}
C {blare/pfet.sym} 320 1320 0 0 {name=N32 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 300 1320 0 0 {name=l125 lab=wrap}
C {lab_pin.sym} 340 1290 0 1 {name=l126 lab=b1_up2}
C {lab_pin.sym} 340 1350 0 1 {name=l127 lab=b1_stage1}
C {lab_pin.sym} 340 1320 0 1 {name=l128 lab=VDD}
T {minimum, a whole cycle to settle} 580 1370 0 0 0.2 0.2 {}
C {blare/nfet.sym} 640 1320 0 0 {name=N33 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 1320 0 0 {name=l129 lab=count1}
C {lab_pin.sym} 660 1290 0 1 {name=l130 lab=b1_stage1}
C {lab_pin.sym} 660 1350 0 1 {name=l131 lab=b1_and1}
C {lab_pin.sym} 660 1320 0 1 {name=l132 lab=VSS}
T {minimum, a whole cycle to settle} 900 1370 0 0 0.2 0.2 {}
C {blare/nfet.sym} 960 1320 0 0 {name=N34 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 940 1320 0 0 {name=l133 lab=count0}
C {lab_pin.sym} 980 1290 0 1 {name=l134 lab=b1_and1}
C {lab_pin.sym} 980 1350 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 980 1320 0 1 {name=l136 lab=VSS}
T {minimum, a whole cycle to settle} 1220 1370 0 0 0.2 0.2 {}
C {blare/nfet.sym} 1280 1320 0 0 {name=N35 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1260 1320 0 0 {name=l137 lab=b1_zeros}
C {lab_pin.sym} 1300 1290 0 1 {name=l138 lab=b1_stage1}
C {lab_pin.sym} 1300 1350 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 1300 1320 0 1 {name=l140 lab=VSS}
T {precharge only} -60 1590 0 0 0.2 0.2 {}
C {blare/pfet.sym} 0 1540 0 0 {name=N36 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -20 1540 0 0 {name=l141 lab=wrap}
C {lab_pin.sym} 20 1510 0 1 {name=l142 lab=VDD}
C {lab_pin.sym} 20 1570 0 1 {name=l143 lab=b1_stage2}
C {lab_pin.sym} 20 1540 0 1 {name=l144 lab=VDD}
T {minimum, light load} 260 1590 0 0 0.2 0.2 {}
C {blare/nfet.sym} 320 1540 0 0 {name=N37 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 300 1540 0 0 {name=l145 lab=b1_stage1}
C {lab_pin.sym} 340 1510 0 1 {name=l146 lab=b1_stage2}
C {lab_pin.sym} 340 1570 0 1 {name=l147 lab=b1_down2}
C {lab_pin.sym} 340 1540 0 1 {name=l148 lab=VSS}
T {minimum, light load} 580 1590 0 0 0.2 0.2 {}
C {blare/nfet.sym} 640 1540 0 0 {name=N38 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 1540 0 0 {name=l149 lab=wrap}
C {lab_pin.sym} 660 1510 0 1 {name=l150 lab=b1_down2}
C {lab_pin.sym} 660 1570 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 660 1540 0 1 {name=l152 lab=VSS}
T {minimum, light load} 900 1590 0 0 0.2 0.2 {}
C {blare/pfet.sym} 960 1540 0 0 {name=N39 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 940 1540 0 0 {name=l153 lab=b1_stage2}
C {lab_pin.sym} 980 1510 0 1 {name=l154 lab=VDD}
C {lab_pin.sym} 980 1570 0 1 {name=l155 lab=count1}
C {lab_pin.sym} 980 1540 0 1 {name=l156 lab=VDD}
T {minimum, light load} 1220 1590 0 0 0.2 0.2 {}
C {blare/nfet.sym} 1280 1540 0 0 {name=N40 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1260 1540 0 0 {name=l157 lab=wrap}
C {lab_pin.sym} 1300 1510 0 1 {name=l158 lab=count1}
C {lab_pin.sym} 1300 1570 0 1 {name=l159 lab=b1_down3}
C {lab_pin.sym} 1300 1540 0 1 {name=l160 lab=VSS}
T {minimum, light load} -60 1810 0 0 0.2 0.2 {}
C {blare/nfet.sym} 0 1760 0 0 {name=N41 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -20 1760 0 0 {name=l161 lab=b1_stage2}
C {lab_pin.sym} 20 1730 0 1 {name=l162 lab=b1_down3}
C {lab_pin.sym} 20 1790 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 20 1760 0 1 {name=l164 lab=VSS}
T {static drive for the capture latch} 260 1810 0 0 0.2 0.2 {}
C {blare/pfet.sym} 320 1760 0 0 {name=N42 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 300 1760 0 0 {name=l165 lab=count1}
C {lab_pin.sym} 340 1730 0 1 {name=l166 lab=VDD}
C {lab_pin.sym} 340 1790 0 1 {name=l167 lab=WB1}
C {lab_pin.sym} 340 1760 0 1 {name=l168 lab=VDD}
T {static drive for the capture latch} 580 1810 0 0 0.2 0.2 {}
C {blare/nfet.sym} 640 1760 0 0 {name=N43 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 1760 0 0 {name=l169 lab=count1}
C {lab_pin.sym} 660 1730 0 1 {name=l170 lab=WB1}
C {lab_pin.sym} 660 1790 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 660 1760 0 1 {name=l172 lab=VSS}
T {minimum, a whole cycle to settle} 900 1810 0 0 0.2 0.2 {}
C {blare/pfet.sym} 960 1760 0 0 {name=N44 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 940 1760 0 0 {name=l173 lab=count2}
C {lab_pin.sym} 980 1730 0 1 {name=l174 lab=VDD}
C {lab_pin.sym} 980 1790 0 1 {name=l175 lab=b2_zeros_up}
C {lab_pin.sym} 980 1760 0 1 {name=l176 lab=VDD}
T {minimum, a whole cycle to settle} 1220 1810 0 0 0.2 0.2 {}
C {blare/pfet.sym} 1280 1760 0 0 {name=N45 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1260 1760 0 0 {name=l177 lab=count1}
C {lab_pin.sym} 1300 1730 0 1 {name=l178 lab=b2_zeros_up}
C {lab_pin.sym} 1300 1790 0 1 {name=l179 lab=b2_zeros}
C {lab_pin.sym} 1300 1760 0 1 {name=l180 lab=VDD}
T {minimum, a whole cycle to settle} -60 2030 0 0 0.2 0.2 {}
C {blare/pfet.sym} 0 1980 0 0 {name=N46 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -20 1980 0 0 {name=l181 lab=count0}
C {lab_pin.sym} 20 1950 0 1 {name=l182 lab=b2_zeros_up}
C {lab_pin.sym} 20 2010 0 1 {name=l183 lab=b2_zeros}
C {lab_pin.sym} 20 1980 0 1 {name=l184 lab=VDD}
T {minimum, a whole cycle to settle} 260 2030 0 0 0.2 0.2 {}
C {blare/nfet.sym} 320 1980 0 0 {name=N47 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 300 1980 0 0 {name=l185 lab=count2}
C {lab_pin.sym} 340 1950 0 1 {name=l186 lab=b2_zeros}
C {lab_pin.sym} 340 2010 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 340 1980 0 1 {name=l188 lab=VSS}
T {minimum, a whole cycle to settle} 580 2030 0 0 0.2 0.2 {}
C {blare/nfet.sym} 640 1980 0 0 {name=N48 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 1980 0 0 {name=l189 lab=count1}
C {lab_pin.sym} 660 1950 0 1 {name=l190 lab=b2_zeros}
C {lab_pin.sym} 660 2010 0 1 {name=l191 lab=b2_zeros_and}
C {lab_pin.sym} 660 1980 0 1 {name=l192 lab=VSS}
T {minimum, a whole cycle to settle} 900 2030 0 0 0.2 0.2 {}
C {blare/nfet.sym} 960 1980 0 0 {name=N49 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 940 1980 0 0 {name=l193 lab=count0}
C {lab_pin.sym} 980 1950 0 1 {name=l194 lab=b2_zeros_and}
C {lab_pin.sym} 980 2010 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 980 1980 0 1 {name=l196 lab=VSS}
T {minimum, a whole cycle to settle} 1220 2030 0 0 0.2 0.2 {}
C {blare/pfet.sym} 1280 1980 0 0 {name=N50 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1260 1980 0 0 {name=l197 lab=count2}
C {lab_pin.sym} 1300 1950 0 1 {name=l198 lab=VDD}
C {lab_pin.sym} 1300 2010 0 1 {name=l199 lab=b2_up1}
C {lab_pin.sym} 1300 1980 0 1 {name=l200 lab=VDD}
T {minimum, a whole cycle to settle} -60 2250 0 0 0.2 0.2 {}
C {blare/pfet.sym} 0 2200 0 0 {name=N51 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -20 2200 0 0 {name=l201 lab=count1}
C {lab_pin.sym} 20 2170 0 1 {name=l202 lab=VDD}
C {lab_pin.sym} 20 2230 0 1 {name=l203 lab=b2_up1}
C {lab_pin.sym} 20 2200 0 1 {name=l204 lab=VDD}
T {minimum, a whole cycle to settle} 260 2250 0 0 0.2 0.2 {}
C {blare/pfet.sym} 320 2200 0 0 {name=N52 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 300 2200 0 0 {name=l205 lab=count0}
C {lab_pin.sym} 340 2170 0 1 {name=l206 lab=VDD}
C {lab_pin.sym} 340 2230 0 1 {name=l207 lab=b2_up1}
C {lab_pin.sym} 340 2200 0 1 {name=l208 lab=VDD}
T {minimum, a whole cycle to settle} 580 2250 0 0 0.2 0.2 {}
C {blare/pfet.sym} 640 2200 0 0 {name=N53 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 2200 0 0 {name=l209 lab=b2_zeros}
C {lab_pin.sym} 660 2170 0 1 {name=l210 lab=b2_up1}
C {lab_pin.sym} 660 2230 0 1 {name=l211 lab=b2_up2}
C {lab_pin.sym} 660 2200 0 1 {name=l212 lab=VDD}
T {minimum, light load} 900 2250 0 0 0.2 0.2 {}
C {blare/pfet.sym} 960 2200 0 0 {name=N54 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 940 2200 0 0 {name=l213 lab=wrap}
C {lab_pin.sym} 980 2170 0 1 {name=l214 lab=b2_up2}
C {lab_pin.sym} 980 2230 0 1 {name=l215 lab=b2_stage1}
C {lab_pin.sym} 980 2200 0 1 {name=l216 lab=VDD}
T {minimum, a whole cycle to settle} 1220 2250 0 0 0.2 0.2 {}
C {blare/nfet.sym} 1280 2200 0 0 {name=N55 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1260 2200 0 0 {name=l217 lab=count2}
C {lab_pin.sym} 1300 2170 0 1 {name=l218 lab=b2_stage1}
C {lab_pin.sym} 1300 2230 0 1 {name=l219 lab=b2_and1}
C {lab_pin.sym} 1300 2200 0 1 {name=l220 lab=VSS}
T {minimum, a whole cycle to settle} -60 2470 0 0 0.2 0.2 {}
C {blare/nfet.sym} 0 2420 0 0 {name=N56 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -20 2420 0 0 {name=l221 lab=count1}
C {lab_pin.sym} 20 2390 0 1 {name=l222 lab=b2_and1}
C {lab_pin.sym} 20 2450 0 1 {name=l223 lab=b2_and2}
C {lab_pin.sym} 20 2420 0 1 {name=l224 lab=VSS}
T {minimum, a whole cycle to settle} 260 2470 0 0 0.2 0.2 {}
C {blare/nfet.sym} 320 2420 0 0 {name=N57 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 300 2420 0 0 {name=l225 lab=count0}
C {lab_pin.sym} 340 2390 0 1 {name=l226 lab=b2_and2}
C {lab_pin.sym} 340 2450 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} 340 2420 0 1 {name=l228 lab=VSS}
T {minimum, a whole cycle to settle} 580 2470 0 0 0.2 0.2 {}
C {blare/nfet.sym} 640 2420 0 0 {name=N58 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 2420 0 0 {name=l229 lab=b2_zeros}
C {lab_pin.sym} 660 2390 0 1 {name=l230 lab=b2_stage1}
C {lab_pin.sym} 660 2450 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 660 2420 0 1 {name=l232 lab=VSS}
T {precharge only} 900 2470 0 0 0.2 0.2 {}
C {blare/pfet.sym} 960 2420 0 0 {name=N59 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 940 2420 0 0 {name=l233 lab=wrap}
C {lab_pin.sym} 980 2390 0 1 {name=l234 lab=VDD}
C {lab_pin.sym} 980 2450 0 1 {name=l235 lab=b2_stage2}
C {lab_pin.sym} 980 2420 0 1 {name=l236 lab=VDD}
T {minimum, light load} 1220 2470 0 0 0.2 0.2 {}
C {blare/nfet.sym} 1280 2420 0 0 {name=N60 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1260 2420 0 0 {name=l237 lab=b2_stage1}
C {lab_pin.sym} 1300 2390 0 1 {name=l238 lab=b2_stage2}
C {lab_pin.sym} 1300 2450 0 1 {name=l239 lab=b2_down2}
C {lab_pin.sym} 1300 2420 0 1 {name=l240 lab=VSS}
T {minimum, light load} -60 2690 0 0 0.2 0.2 {}
C {blare/nfet.sym} 0 2640 0 0 {name=N61 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -20 2640 0 0 {name=l241 lab=wrap}
C {lab_pin.sym} 20 2610 0 1 {name=l242 lab=b2_down2}
C {lab_pin.sym} 20 2670 0 1 {name=l243 lab=VSS}
C {lab_pin.sym} 20 2640 0 1 {name=l244 lab=VSS}
T {minimum, light load} 260 2690 0 0 0.2 0.2 {}
C {blare/pfet.sym} 320 2640 0 0 {name=N62 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 300 2640 0 0 {name=l245 lab=b2_stage2}
C {lab_pin.sym} 340 2610 0 1 {name=l246 lab=VDD}
C {lab_pin.sym} 340 2670 0 1 {name=l247 lab=count2}
C {lab_pin.sym} 340 2640 0 1 {name=l248 lab=VDD}
T {minimum, light load} 580 2690 0 0 0.2 0.2 {}
C {blare/nfet.sym} 640 2640 0 0 {name=N63 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 2640 0 0 {name=l249 lab=wrap}
C {lab_pin.sym} 660 2610 0 1 {name=l250 lab=count2}
C {lab_pin.sym} 660 2670 0 1 {name=l251 lab=b2_down3}
C {lab_pin.sym} 660 2640 0 1 {name=l252 lab=VSS}
T {minimum, light load} 900 2690 0 0 0.2 0.2 {}
C {blare/nfet.sym} 960 2640 0 0 {name=N64 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 940 2640 0 0 {name=l253 lab=b2_stage2}
C {lab_pin.sym} 980 2610 0 1 {name=l254 lab=b2_down3}
C {lab_pin.sym} 980 2670 0 1 {name=l255 lab=VSS}
C {lab_pin.sym} 980 2640 0 1 {name=l256 lab=VSS}
T {static drive for the capture latch} 1220 2690 0 0 0.2 0.2 {}
C {blare/pfet.sym} 1280 2640 0 0 {name=N65 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1260 2640 0 0 {name=l257 lab=count2}
C {lab_pin.sym} 1300 2610 0 1 {name=l258 lab=VDD}
C {lab_pin.sym} 1300 2670 0 1 {name=l259 lab=WB2}
C {lab_pin.sym} 1300 2640 0 1 {name=l260 lab=VDD}
T {static drive for the capture latch} -60 2910 0 0 0.2 0.2 {}
C {blare/nfet.sym} 0 2860 0 0 {name=N66 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -20 2860 0 0 {name=l261 lab=count2}
C {lab_pin.sym} 20 2830 0 1 {name=l262 lab=WB2}
C {lab_pin.sym} 20 2890 0 1 {name=l263 lab=VSS}
C {lab_pin.sym} 20 2860 0 1 {name=l264 lab=VSS}
T {minimum, a whole cycle to settle} 260 2910 0 0 0.2 0.2 {}
C {blare/pfet.sym} 320 2860 0 0 {name=N67 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 300 2860 0 0 {name=l265 lab=count3}
C {lab_pin.sym} 340 2830 0 1 {name=l266 lab=VDD}
C {lab_pin.sym} 340 2890 0 1 {name=l267 lab=b3_zeros_up}
C {lab_pin.sym} 340 2860 0 1 {name=l268 lab=VDD}
T {minimum, a whole cycle to settle} 580 2910 0 0 0.2 0.2 {}
C {blare/pfet.sym} 640 2860 0 0 {name=N68 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 2860 0 0 {name=l269 lab=count2}
C {lab_pin.sym} 660 2830 0 1 {name=l270 lab=b3_zeros_up}
C {lab_pin.sym} 660 2890 0 1 {name=l271 lab=b3_zeros}
C {lab_pin.sym} 660 2860 0 1 {name=l272 lab=VDD}
T {minimum, a whole cycle to settle} 900 2910 0 0 0.2 0.2 {}
C {blare/pfet.sym} 960 2860 0 0 {name=N69 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 940 2860 0 0 {name=l273 lab=count1}
C {lab_pin.sym} 980 2830 0 1 {name=l274 lab=b3_zeros_up}
C {lab_pin.sym} 980 2890 0 1 {name=l275 lab=b3_zeros}
C {lab_pin.sym} 980 2860 0 1 {name=l276 lab=VDD}
T {minimum, a whole cycle to settle} 1220 2910 0 0 0.2 0.2 {}
C {blare/pfet.sym} 1280 2860 0 0 {name=N70 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1260 2860 0 0 {name=l277 lab=count0}
C {lab_pin.sym} 1300 2830 0 1 {name=l278 lab=b3_zeros_up}
C {lab_pin.sym} 1300 2890 0 1 {name=l279 lab=b3_zeros}
C {lab_pin.sym} 1300 2860 0 1 {name=l280 lab=VDD}
T {minimum, a whole cycle to settle} -60 3130 0 0 0.2 0.2 {}
C {blare/nfet.sym} 0 3080 0 0 {name=N71 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -20 3080 0 0 {name=l281 lab=count3}
C {lab_pin.sym} 20 3050 0 1 {name=l282 lab=b3_zeros}
C {lab_pin.sym} 20 3110 0 1 {name=l283 lab=VSS}
C {lab_pin.sym} 20 3080 0 1 {name=l284 lab=VSS}
T {minimum, a whole cycle to settle} 260 3130 0 0 0.2 0.2 {}
C {blare/nfet.sym} 320 3080 0 0 {name=N72 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 300 3080 0 0 {name=l285 lab=count2}
C {lab_pin.sym} 340 3050 0 1 {name=l286 lab=b3_zeros}
C {lab_pin.sym} 340 3110 0 1 {name=l287 lab=b3_zeros_and1}
C {lab_pin.sym} 340 3080 0 1 {name=l288 lab=VSS}
T {minimum, a whole cycle to settle} 580 3130 0 0 0.2 0.2 {}
C {blare/nfet.sym} 640 3080 0 0 {name=N73 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 3080 0 0 {name=l289 lab=count1}
C {lab_pin.sym} 660 3050 0 1 {name=l290 lab=b3_zeros_and1}
C {lab_pin.sym} 660 3110 0 1 {name=l291 lab=b3_zeros_and2}
C {lab_pin.sym} 660 3080 0 1 {name=l292 lab=VSS}
T {minimum, a whole cycle to settle} 900 3130 0 0 0.2 0.2 {}
C {blare/nfet.sym} 960 3080 0 0 {name=N74 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 940 3080 0 0 {name=l293 lab=count0}
C {lab_pin.sym} 980 3050 0 1 {name=l294 lab=b3_zeros_and2}
C {lab_pin.sym} 980 3110 0 1 {name=l295 lab=VSS}
C {lab_pin.sym} 980 3080 0 1 {name=l296 lab=VSS}
T {minimum, a whole cycle to settle} 1220 3130 0 0 0.2 0.2 {}
C {blare/pfet.sym} 1280 3080 0 0 {name=N75 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1260 3080 0 0 {name=l297 lab=count3}
C {lab_pin.sym} 1300 3050 0 1 {name=l298 lab=VDD}
C {lab_pin.sym} 1300 3110 0 1 {name=l299 lab=b3_up1}
C {lab_pin.sym} 1300 3080 0 1 {name=l300 lab=VDD}
T {minimum, a whole cycle to settle} -60 3350 0 0 0.2 0.2 {}
C {blare/pfet.sym} 0 3300 0 0 {name=N76 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -20 3300 0 0 {name=l301 lab=count2}
C {lab_pin.sym} 20 3270 0 1 {name=l302 lab=VDD}
C {lab_pin.sym} 20 3330 0 1 {name=l303 lab=b3_up1}
C {lab_pin.sym} 20 3300 0 1 {name=l304 lab=VDD}
T {minimum, a whole cycle to settle} 260 3350 0 0 0.2 0.2 {}
C {blare/pfet.sym} 320 3300 0 0 {name=N77 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 300 3300 0 0 {name=l305 lab=count1}
C {lab_pin.sym} 340 3270 0 1 {name=l306 lab=VDD}
C {lab_pin.sym} 340 3330 0 1 {name=l307 lab=b3_up1}
C {lab_pin.sym} 340 3300 0 1 {name=l308 lab=VDD}
T {minimum, a whole cycle to settle} 580 3350 0 0 0.2 0.2 {}
C {blare/pfet.sym} 640 3300 0 0 {name=N78 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 3300 0 0 {name=l309 lab=count0}
C {lab_pin.sym} 660 3270 0 1 {name=l310 lab=VDD}
C {lab_pin.sym} 660 3330 0 1 {name=l311 lab=b3_up1}
C {lab_pin.sym} 660 3300 0 1 {name=l312 lab=VDD}
T {minimum, a whole cycle to settle} 900 3350 0 0 0.2 0.2 {}
C {blare/pfet.sym} 960 3300 0 0 {name=N79 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 940 3300 0 0 {name=l313 lab=b3_zeros}
C {lab_pin.sym} 980 3270 0 1 {name=l314 lab=b3_up1}
C {lab_pin.sym} 980 3330 0 1 {name=l315 lab=b3_up2}
C {lab_pin.sym} 980 3300 0 1 {name=l316 lab=VDD}
T {minimum, light load} 1220 3350 0 0 0.2 0.2 {}
C {blare/pfet.sym} 1280 3300 0 0 {name=N80 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1260 3300 0 0 {name=l317 lab=wrap}
C {lab_pin.sym} 1300 3270 0 1 {name=l318 lab=b3_up2}
C {lab_pin.sym} 1300 3330 0 1 {name=l319 lab=b3_stage1}
C {lab_pin.sym} 1300 3300 0 1 {name=l320 lab=VDD}
T {minimum, a whole cycle to settle} -60 3570 0 0 0.2 0.2 {}
C {blare/nfet.sym} 0 3520 0 0 {name=N81 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -20 3520 0 0 {name=l321 lab=count3}
C {lab_pin.sym} 20 3490 0 1 {name=l322 lab=b3_stage1}
C {lab_pin.sym} 20 3550 0 1 {name=l323 lab=b3_and1}
C {lab_pin.sym} 20 3520 0 1 {name=l324 lab=VSS}
T {minimum, a whole cycle to settle} 260 3570 0 0 0.2 0.2 {}
C {blare/nfet.sym} 320 3520 0 0 {name=N82 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 300 3520 0 0 {name=l325 lab=count2}
C {lab_pin.sym} 340 3490 0 1 {name=l326 lab=b3_and1}
C {lab_pin.sym} 340 3550 0 1 {name=l327 lab=b3_and2}
C {lab_pin.sym} 340 3520 0 1 {name=l328 lab=VSS}
T {minimum, a whole cycle to settle} 580 3570 0 0 0.2 0.2 {}
C {blare/nfet.sym} 640 3520 0 0 {name=N83 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 3520 0 0 {name=l329 lab=count1}
C {lab_pin.sym} 660 3490 0 1 {name=l330 lab=b3_and2}
C {lab_pin.sym} 660 3550 0 1 {name=l331 lab=b3_and3}
C {lab_pin.sym} 660 3520 0 1 {name=l332 lab=VSS}
T {minimum, a whole cycle to settle} 900 3570 0 0 0.2 0.2 {}
C {blare/nfet.sym} 960 3520 0 0 {name=N84 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 940 3520 0 0 {name=l333 lab=count0}
C {lab_pin.sym} 980 3490 0 1 {name=l334 lab=b3_and3}
C {lab_pin.sym} 980 3550 0 1 {name=l335 lab=VSS}
C {lab_pin.sym} 980 3520 0 1 {name=l336 lab=VSS}
T {minimum, a whole cycle to settle} 1220 3570 0 0 0.2 0.2 {}
C {blare/nfet.sym} 1280 3520 0 0 {name=N85 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1260 3520 0 0 {name=l337 lab=b3_zeros}
C {lab_pin.sym} 1300 3490 0 1 {name=l338 lab=b3_stage1}
C {lab_pin.sym} 1300 3550 0 1 {name=l339 lab=VSS}
C {lab_pin.sym} 1300 3520 0 1 {name=l340 lab=VSS}
T {precharge only} -60 3790 0 0 0.2 0.2 {}
C {blare/pfet.sym} 0 3740 0 0 {name=N86 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -20 3740 0 0 {name=l341 lab=wrap}
C {lab_pin.sym} 20 3710 0 1 {name=l342 lab=VDD}
C {lab_pin.sym} 20 3770 0 1 {name=l343 lab=b3_stage2}
C {lab_pin.sym} 20 3740 0 1 {name=l344 lab=VDD}
T {minimum, light load} 260 3790 0 0 0.2 0.2 {}
C {blare/nfet.sym} 320 3740 0 0 {name=N87 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 300 3740 0 0 {name=l345 lab=b3_stage1}
C {lab_pin.sym} 340 3710 0 1 {name=l346 lab=b3_stage2}
C {lab_pin.sym} 340 3770 0 1 {name=l347 lab=b3_down2}
C {lab_pin.sym} 340 3740 0 1 {name=l348 lab=VSS}
T {minimum, light load} 580 3790 0 0 0.2 0.2 {}
C {blare/nfet.sym} 640 3740 0 0 {name=N88 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 3740 0 0 {name=l349 lab=wrap}
C {lab_pin.sym} 660 3710 0 1 {name=l350 lab=b3_down2}
C {lab_pin.sym} 660 3770 0 1 {name=l351 lab=VSS}
C {lab_pin.sym} 660 3740 0 1 {name=l352 lab=VSS}
T {minimum, light load} 900 3790 0 0 0.2 0.2 {}
C {blare/pfet.sym} 960 3740 0 0 {name=N89 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 940 3740 0 0 {name=l353 lab=b3_stage2}
C {lab_pin.sym} 980 3710 0 1 {name=l354 lab=VDD}
C {lab_pin.sym} 980 3770 0 1 {name=l355 lab=count3}
C {lab_pin.sym} 980 3740 0 1 {name=l356 lab=VDD}
T {minimum, light load} 1220 3790 0 0 0.2 0.2 {}
C {blare/nfet.sym} 1280 3740 0 0 {name=N90 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1260 3740 0 0 {name=l357 lab=wrap}
C {lab_pin.sym} 1300 3710 0 1 {name=l358 lab=count3}
C {lab_pin.sym} 1300 3770 0 1 {name=l359 lab=b3_down3}
C {lab_pin.sym} 1300 3740 0 1 {name=l360 lab=VSS}
T {minimum, light load} -60 4010 0 0 0.2 0.2 {}
C {blare/nfet.sym} 0 3960 0 0 {name=N91 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -20 3960 0 0 {name=l361 lab=b3_stage2}
C {lab_pin.sym} 20 3930 0 1 {name=l362 lab=b3_down3}
C {lab_pin.sym} 20 3990 0 1 {name=l363 lab=VSS}
C {lab_pin.sym} 20 3960 0 1 {name=l364 lab=VSS}
T {static drive for the capture latch} 260 4010 0 0 0.2 0.2 {}
C {blare/pfet.sym} 320 3960 0 0 {name=N92 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 300 3960 0 0 {name=l365 lab=count3}
C {lab_pin.sym} 340 3930 0 1 {name=l366 lab=VDD}
C {lab_pin.sym} 340 3990 0 1 {name=l367 lab=WB3}
C {lab_pin.sym} 340 3960 0 1 {name=l368 lab=VDD}
T {static drive for the capture latch} 580 4010 0 0 0.2 0.2 {}
C {blare/nfet.sym} 640 3960 0 0 {name=N93 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 3960 0 0 {name=l369 lab=count3}
C {lab_pin.sym} 660 3930 0 1 {name=l370 lab=WB3}
C {lab_pin.sym} 660 3990 0 1 {name=l371 lab=VSS}
C {lab_pin.sym} 660 3960 0 1 {name=l372 lab=VSS}
C {ipin.sym} -500 -200 0 0 {name=p1 lab=CKB}
C {ipin.sym} -500 -260 0 0 {name=p2 lab=TC}
C {opin.sym} -500 -320 0 0 {name=p3 lab=WB0}
C {opin.sym} -500 -380 0 0 {name=p4 lab=WB1}
C {opin.sym} -500 -440 0 0 {name=p5 lab=WB2}
C {opin.sym} -500 -500 0 0 {name=p6 lab=WB3}
C {iopin.sym} -500 -560 0 0 {name=p7 lab=VDD}
C {iopin.sym} -500 -620 0 0 {name=p8 lab=VSS}
