v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DCO load limit} -60 50 0 0 0.2 0.2 {}
C {blare/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=CK}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=CKB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {DCO load limit} 260 50 0 0 0.2 0.2 {}
C {blare/nfet.sym} 320 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 300 0 0 0 {name=l5 lab=CK}
C {lab_pin.sym} 340 -30 0 1 {name=l6 lab=CKB}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=VSS}
T {drives 8 clock gates} 580 50 0 0 0.2 0.2 {}
C {blare/pfet.sym} 640 0 0 0 {name=N3 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 620 0 0 0 {name=l9 lab=CKB}
C {lab_pin.sym} 660 -30 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=clock}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=VDD}
T {drives 8 clock gates} 900 50 0 0 0.2 0.2 {}
C {blare/nfet.sym} 960 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 940 0 0 0 {name=l13 lab=CKB}
C {lab_pin.sym} 980 -30 0 1 {name=l14 lab=clock}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=VSS}
T {3-high stack} 1220 50 0 0 0.2 0.2 {}
C {blare/pfet.sym} 1280 0 0 0 {name=N5 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1260 0 0 0 {name=l17 lab=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 1300 30 0 1 {name=l19 lab=x_up1}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=VDD}
T {3-high stack} -60 270 0 0 0.2 0.2 {}
C {blare/pfet.sym} 0 220 0 0 {name=N6 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 220 0 0 {name=l21 lab=swallow}
C {lab_pin.sym} 20 190 0 1 {name=l22 lab=x_up1}
C {lab_pin.sym} 20 250 0 1 {name=l23 lab=x_up2}
C {lab_pin.sym} 20 220 0 1 {name=l24 lab=VDD}
T {3-high stack} 260 270 0 0 0.2 0.2 {}
C {blare/pfet.sym} 320 220 0 0 {name=N7 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 300 220 0 0 {name=l25 lab=clock}
C {lab_pin.sym} 340 190 0 1 {name=l26 lab=x_up2}
C {lab_pin.sym} 340 250 0 1 {name=l27 lab=x_stage1}
C {lab_pin.sym} 340 220 0 1 {name=l28 lab=VDD}
T {minimum, light load} 580 270 0 0 0.2 0.2 {}
C {blare/nfet.sym} 640 220 0 0 {name=N8 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 220 0 0 {name=l29 lab=X}
C {lab_pin.sym} 660 190 0 1 {name=l30 lab=x_stage1}
C {lab_pin.sym} 660 250 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 660 220 0 1 {name=l32 lab=VSS}
T {minimum, light load} 900 270 0 0 0.2 0.2 {}
C {blare/nfet.sym} 960 220 0 0 {name=N9 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 940 220 0 0 {name=l33 lab=swallow}
C {lab_pin.sym} 980 190 0 1 {name=l34 lab=x_stage1}
C {lab_pin.sym} 980 250 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 980 220 0 1 {name=l36 lab=VSS}
T {precharge only} 1220 270 0 0 0.2 0.2 {}
C {blare/pfet.sym} 1280 220 0 0 {name=N10 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1260 220 0 0 {name=l37 lab=clock}
C {lab_pin.sym} 1300 190 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 1300 250 0 1 {name=l39 lab=x_stage2}
C {lab_pin.sym} 1300 220 0 1 {name=l40 lab=VDD}
T {fast evaluate} -60 490 0 0 0.2 0.2 {}
C {blare/nfet.sym} 0 440 0 0 {name=N11 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 440 0 0 {name=l41 lab=x_stage1}
C {lab_pin.sym} 20 410 0 1 {name=l42 lab=x_stage2}
C {lab_pin.sym} 20 470 0 1 {name=l43 lab=x_down2}
C {lab_pin.sym} 20 440 0 1 {name=l44 lab=VSS}
T {fast evaluate} 260 490 0 0 0.2 0.2 {}
C {blare/nfet.sym} 320 440 0 0 {name=N12 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 300 440 0 0 {name=l45 lab=clock}
C {lab_pin.sym} 340 410 0 1 {name=l46 lab=x_down2}
C {lab_pin.sym} 340 470 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 340 440 0 1 {name=l48 lab=VSS}
T {clocks the counter} 580 490 0 0 0.2 0.2 {}
C {blare/pfet.sym} 640 440 0 0 {name=N13 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 620 440 0 0 {name=l49 lab=x_stage2}
C {lab_pin.sym} 660 410 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 660 470 0 1 {name=l51 lab=X}
C {lab_pin.sym} 660 440 0 1 {name=l52 lab=VDD}
T {clocks the counter} 900 490 0 0 0.2 0.2 {}
C {blare/nfet.sym} 960 440 0 0 {name=N14 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 940 440 0 0 {name=l53 lab=clock}
C {lab_pin.sym} 980 410 0 1 {name=l54 lab=X}
C {lab_pin.sym} 980 470 0 1 {name=l55 lab=x_down3}
C {lab_pin.sym} 980 440 0 1 {name=l56 lab=VSS}
T {clocks the counter} 1220 490 0 0 0.2 0.2 {}
C {blare/nfet.sym} 1280 440 0 0 {name=N15 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1260 440 0 0 {name=l57 lab=x_stage2}
C {lab_pin.sym} 1300 410 0 1 {name=l58 lab=x_down3}
C {lab_pin.sym} 1300 470 0 1 {name=l59 lab=x_down4}
C {lab_pin.sym} 1300 440 0 1 {name=l60 lab=VSS}
T {minimum, light load} -60 710 0 0 0.2 0.2 {}
C {blare/pfet.sym} 0 660 0 0 {name=N16 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -20 660 0 0 {name=l61 lab=X}
C {lab_pin.sym} 20 630 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 20 690 0 1 {name=l63 lab=y_up1}
C {lab_pin.sym} 20 660 0 1 {name=l64 lab=VDD}
T {minimum, light load} 260 710 0 0 0.2 0.2 {}
C {blare/pfet.sym} 320 660 0 0 {name=N17 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 300 660 0 0 {name=l65 lab=clock}
C {lab_pin.sym} 340 630 0 1 {name=l66 lab=y_up1}
C {lab_pin.sym} 340 690 0 1 {name=l67 lab=y_stage1}
C {lab_pin.sym} 340 660 0 1 {name=l68 lab=VDD}
T {minimum, light load} 580 710 0 0 0.2 0.2 {}
C {blare/nfet.sym} 640 660 0 0 {name=N18 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 660 0 0 {name=l69 lab=X}
C {lab_pin.sym} 660 630 0 1 {name=l70 lab=y_stage1}
C {lab_pin.sym} 660 690 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 660 660 0 1 {name=l72 lab=VSS}
T {precharge only} 900 710 0 0 0.2 0.2 {}
C {blare/pfet.sym} 960 660 0 0 {name=N19 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 940 660 0 0 {name=l73 lab=clock}
C {lab_pin.sym} 980 630 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 980 690 0 1 {name=l75 lab=y_stage2}
C {lab_pin.sym} 980 660 0 1 {name=l76 lab=VDD}
T {fast evaluate, small output dip} 1220 710 0 0 0.2 0.2 {}
C {blare/nfet.sym} 1280 660 0 0 {name=N20 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1260 660 0 0 {name=l77 lab=y_stage1}
C {lab_pin.sym} 1300 630 0 1 {name=l78 lab=y_stage2}
C {lab_pin.sym} 1300 690 0 1 {name=l79 lab=y_down2}
C {lab_pin.sym} 1300 660 0 1 {name=l80 lab=VSS}
T {fast evaluate, small output dip} -60 930 0 0 0.2 0.2 {}
C {blare/nfet.sym} 0 880 0 0 {name=N21 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 880 0 0 {name=l81 lab=clock}
C {lab_pin.sym} 20 850 0 1 {name=l82 lab=y_down2}
C {lab_pin.sym} 20 910 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 20 880 0 1 {name=l84 lab=VSS}
T {minimum, light load} 260 930 0 0 0.2 0.2 {}
C {blare/pfet.sym} 320 880 0 0 {name=N22 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 300 880 0 0 {name=l85 lab=y_stage2}
C {lab_pin.sym} 340 850 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} 340 910 0 1 {name=l87 lab=YB}
C {lab_pin.sym} 340 880 0 1 {name=l88 lab=VDD}
T {minimum, light load} 580 930 0 0 0.2 0.2 {}
C {blare/nfet.sym} 640 880 0 0 {name=N23 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 880 0 0 {name=l89 lab=clock}
C {lab_pin.sym} 660 850 0 1 {name=l90 lab=YB}
C {lab_pin.sym} 660 910 0 1 {name=l91 lab=y_down3}
C {lab_pin.sym} 660 880 0 1 {name=l92 lab=VSS}
T {minimum, light load} 900 930 0 0 0.2 0.2 {}
C {blare/nfet.sym} 960 880 0 0 {name=N24 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 940 880 0 0 {name=l93 lab=y_stage2}
C {lab_pin.sym} 980 850 0 1 {name=l94 lab=y_down3}
C {lab_pin.sym} 980 910 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 980 880 0 1 {name=l96 lab=VSS}
T {minimum, light load} 1220 930 0 0 0.2 0.2 {}
C {blare/pfet.sym} 1280 880 0 0 {name=N25 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1260 880 0 0 {name=l97 lab=YB}
C {lab_pin.sym} 1300 850 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} 1300 910 0 1 {name=l99 lab=w_up}
C {lab_pin.sym} 1300 880 0 1 {name=l100 lab=VDD}
T {minimum, light load} -60 1150 0 0 0.2 0.2 {}
C {blare/pfet.sym} 0 1100 0 0 {name=N26 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -20 1100 0 0 {name=l101 lab=MCB}
C {lab_pin.sym} 20 1070 0 1 {name=l102 lab=w_up}
C {lab_pin.sym} 20 1130 0 1 {name=l103 lab=swallow}
C {lab_pin.sym} 20 1100 0 1 {name=l104 lab=VDD}
T {holds X high while held} 260 1150 0 0 0.2 0.2 {}
C {blare/pfet.sym} 320 1100 0 0 {name=N27 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 300 1100 0 0 {name=l105 lab=RUN}
C {lab_pin.sym} 340 1070 0 1 {name=l106 lab=VDD}
C {lab_pin.sym} 340 1130 0 1 {name=l107 lab=X}
C {lab_pin.sym} 340 1100 0 1 {name=l108 lab=VDD}
T {3-high stack, wide to keep the X fall} 580 1150 0 0 0.2 0.2 {}
C {blare/nfet.sym} 640 1100 0 0 {name=N28 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 620 1100 0 0 {name=l109 lab=RUN}
C {lab_pin.sym} 660 1070 0 1 {name=l110 lab=x_down4}
C {lab_pin.sym} 660 1130 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 660 1100 0 1 {name=l112 lab=VSS}
T {minimum, light load} 900 1150 0 0 0.2 0.2 {}
C {blare/nfet.sym} 960 1100 0 0 {name=N29 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 940 1100 0 0 {name=l113 lab=YB}
C {lab_pin.sym} 980 1070 0 1 {name=l114 lab=swallow}
C {lab_pin.sym} 980 1130 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 980 1100 0 1 {name=l116 lab=VSS}
T {minimum, light load} 1220 1150 0 0 0.2 0.2 {}
C {blare/nfet.sym} 1280 1100 0 0 {name=N30 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1260 1100 0 0 {name=l117 lab=MCB}
C {lab_pin.sym} 1300 1070 0 1 {name=l118 lab=swallow}
C {lab_pin.sym} 1300 1130 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1300 1100 0 1 {name=l120 lab=VSS}
C {ipin.sym} -500 -200 0 0 {name=p1 lab=CK}
C {ipin.sym} -500 -260 0 0 {name=p2 lab=RUN}
C {ipin.sym} -500 -320 0 0 {name=p3 lab=MCB}
C {opin.sym} -500 -380 0 0 {name=p4 lab=CKB}
C {opin.sym} -500 -440 0 0 {name=p5 lab=X}
C {opin.sym} -500 -500 0 0 {name=p6 lab=YB}
C {iopin.sym} -500 -560 0 0 {name=p7 lab=VDD}
C {iopin.sym} -500 -620 0 0 {name=p8 lab=VSS}
