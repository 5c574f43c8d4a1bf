v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div_prescaler.sch   TSPC 2/3 prescaler} -200 -1120 0 0 0.4 0.4 {}
N 20 -720 80 -720 {lab=VDD}
N 20 -780 20 -750 {lab=VDD}
N 20 -560 80 -560 {lab=VSS}
N 20 -530 20 -500 {lab=VSS}
N 300 -720 360 -720 {lab=VDD}
N 300 -780 300 -750 {lab=VDD}
N 300 -560 360 -560 {lab=VSS}
N 300 -530 300 -500 {lab=VSS}
N 20 -320 80 -320 {lab=VDD}
N 20 -380 20 -350 {lab=VDD}
N -60 -320 -20 -320 {lab=X}
N 20 -200 80 -200 {lab=VDD}
N -60 -200 -20 -200 {lab=swallow}
N 20 -80 80 -80 {lab=VDD}
N -60 -80 -20 -80 {lab=clock}
N 20 80 80 80 {lab=VSS}
N 20 110 20 140 {lab=VSS}
N -60 80 -20 80 {lab=X}
N 340 80 400 80 {lab=VSS}
N 340 110 340 140 {lab=VSS}
N 260 80 300 80 {lab=swallow}
N 660 -80 720 -80 {lab=VDD}
N 660 -140 660 -110 {lab=VDD}
N 580 -80 620 -80 {lab=clock}
N 660 80 720 80 {lab=VSS}
N 660 200 720 200 {lab=VSS}
N 660 230 660 260 {lab=VSS}
N 580 200 620 200 {lab=clock}
N 980 -80 1040 -80 {lab=VDD}
N 980 -140 980 -110 {lab=VDD}
N 980 80 1040 80 {lab=VSS}
N 900 80 940 80 {lab=clock}
N 980 200 1040 200 {lab=VSS}
N 20 600 80 600 {lab=VDD}
N 20 540 20 570 {lab=VDD}
N -60 600 -20 600 {lab=X}
N 20 720 80 720 {lab=VDD}
N -60 720 -20 720 {lab=clock}
N 20 880 80 880 {lab=VSS}
N 20 910 20 940 {lab=VSS}
N -60 880 -20 880 {lab=X}
N 660 720 720 720 {lab=VDD}
N 660 660 660 690 {lab=VDD}
N 580 720 620 720 {lab=clock}
N 660 880 720 880 {lab=VSS}
N 660 1000 720 1000 {lab=VSS}
N 660 1030 660 1060 {lab=VSS}
N 580 1000 620 1000 {lab=clock}
N 980 720 1040 720 {lab=VDD}
N 980 660 980 690 {lab=VDD}
N 980 880 1040 880 {lab=VSS}
N 900 880 940 880 {lab=clock}
N 980 1000 1040 1000 {lab=VSS}
N 980 1030 980 1060 {lab=VSS}
N 1300 600 1360 600 {lab=VDD}
N 1300 540 1300 570 {lab=VDD}
N 1300 720 1360 720 {lab=VDD}
N 1240 720 1260 720 {lab=MCB}
N 1300 -80 1360 -80 {lab=VDD}
N 1300 -140 1300 -110 {lab=VDD}
N 1220 -80 1260 -80 {lab=RUN}
N 980 320 1040 320 {lab=VSS}
N 980 350 980 380 {lab=VSS}
N 900 320 940 320 {lab=RUN}
N 1300 880 1360 880 {lab=VSS}
N 1300 910 1300 940 {lab=VSS}
N 1580 880 1640 880 {lab=VSS}
N 1580 910 1580 940 {lab=VSS}
N 1500 880 1540 880 {lab=MCB}
N -40 -720 -20 -720 {lab=CK}
N -40 -720 -40 -640 {lab=CK}
N -40 -640 -40 -560 {lab=CK}
N -40 -560 -20 -560 {lab=CK}
N -200 -640 -40 -640 {lab=CK}
N 20 -690 20 -640 {lab=CKB}
N 20 -640 20 -590 {lab=CKB}
N 20 -640 160 -640 {lab=CKB}
N 160 -640 240 -640 {lab=CKB}
N 240 -720 260 -720 {lab=CKB}
N 240 -720 240 -640 {lab=CKB}
N 240 -640 240 -560 {lab=CKB}
N 240 -560 260 -560 {lab=CKB}
N 160 -840 160 -640 {lab=CKB}
N 160 -840 1760 -840 {lab=CKB}
N 300 -690 300 -640 {lab=clock}
N 300 -640 300 -590 {lab=clock}
N 300 -640 600 -640 {lab=clock}
N 20 -290 20 -260 {lab=x_up1}
N 20 -260 20 -230 {lab=x_up1}
N 20 -170 20 -140 {lab=x_up2}
N 20 -140 20 -110 {lab=x_up2}
N 20 -50 20 0 {lab=x_stage1}
N 20 0 20 50 {lab=x_stage1}
N 20 0 140 0 {lab=x_stage1}
N 140 0 340 0 {lab=x_stage1}
N 340 0 600 0 {lab=x_stage1}
N 600 0 600 80 {lab=x_stage1}
N 600 80 620 80 {lab=x_stage1}
N 340 0 340 50 {lab=x_stage1}
N 660 110 660 140 {lab=x_down2}
N 660 140 660 170 {lab=x_down2}
N 660 -50 660 0 {lab=x_stage2}
N 660 0 660 50 {lab=x_stage2}
N 660 0 720 0 {lab=x_stage2}
N 720 0 780 0 {lab=x_stage2}
N 780 0 920 0 {lab=x_stage2}
N 920 -80 920 0 {lab=x_stage2}
N 920 -80 940 -80 {lab=x_stage2}
N 780 0 780 200 {lab=x_stage2}
N 780 200 940 200 {lab=x_stage2}
N 980 110 980 140 {lab=x_down3}
N 980 140 980 170 {lab=x_down3}
N 980 230 980 260 {lab=x_down4}
N 980 260 980 290 {lab=x_down4}
N 980 -50 980 0 {lab=X}
N 980 0 980 50 {lab=X}
N 980 0 1300 0 {lab=X}
N 1300 0 1760 0 {lab=X}
N 1300 -50 1300 0 {lab=X}
N 20 630 20 660 {lab=y_up1}
N 20 660 20 690 {lab=y_up1}
N 20 750 20 800 {lab=y_stage1}
N 20 800 20 850 {lab=y_stage1}
N 20 800 140 800 {lab=y_stage1}
N 140 800 600 800 {lab=y_stage1}
N 600 800 600 880 {lab=y_stage1}
N 600 880 620 880 {lab=y_stage1}
N 660 910 660 940 {lab=y_down2}
N 660 940 660 970 {lab=y_down2}
N 660 750 660 800 {lab=y_stage2}
N 660 800 660 850 {lab=y_stage2}
N 660 800 720 800 {lab=y_stage2}
N 720 800 780 800 {lab=y_stage2}
N 780 800 920 800 {lab=y_stage2}
N 920 720 920 800 {lab=y_stage2}
N 920 720 940 720 {lab=y_stage2}
N 780 800 780 1000 {lab=y_stage2}
N 780 1000 940 1000 {lab=y_stage2}
N 980 910 980 940 {lab=y_down3}
N 980 940 980 970 {lab=y_down3}
N 980 750 980 800 {lab=YB}
N 980 800 980 850 {lab=YB}
N 980 800 1160 800 {lab=YB}
N 1160 600 1260 600 {lab=YB}
N 1160 600 1160 800 {lab=YB}
N 1160 800 1160 880 {lab=YB}
N 1160 880 1260 880 {lab=YB}
N 1160 880 1160 1120 {lab=YB}
N 1160 1120 1760 1120 {lab=YB}
N 1300 630 1300 660 {lab=w_up}
N 1300 660 1300 690 {lab=w_up}
N 1300 750 1300 800 {lab=swallow}
N 1300 800 1300 850 {lab=swallow}
N 1300 800 1580 800 {lab=swallow}
N 1580 800 1580 850 {lab=swallow}
N 1580 800 1700 800 {lab=swallow}
C {blare/pfet.sym} 0 -720 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 80 -720 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -780 0 1 {name=l2 lab=VDD}
T {DCO load limit} 25 -700 0 0 0.2 0.2 {}
C {blare/nfet.sym} 0 -560 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 80 -560 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 20 -500 0 1 {name=l6 lab=VSS}
T {DCO load limit} 25 -540 0 0 0.2 0.2 {}
C {blare/pfet.sym} 280 -720 0 0 {name=N3 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 360 -720 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 300 -780 0 1 {name=l10 lab=VDD}
T {drives 8 clock gates} 305 -700 0 0 0.2 0.2 {}
C {blare/nfet.sym} 280 -560 0 0 {name=N4 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 360 -560 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 300 -500 0 1 {name=l14 lab=VSS}
T {drives 8 clock gates} 305 -540 0 0 0.2 0.2 {}
C {blare/pfet.sym} 0 -320 0 0 {name=N5 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 80 -320 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 20 -380 0 1 {name=l18 lab=VDD}
T {3-high stack} 25 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} -60 -320 0 0 {name=l20 lab=X}
C {blare/pfet.sym} 0 -200 0 0 {name=N6 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 80 -200 0 1 {name=l22 lab=VDD}
T {3-high stack} 25 -180 0 0 0.2 0.2 {}
C {lab_pin.sym} -60 -200 0 0 {name=l24 lab=swallow}
C {blare/pfet.sym} 0 -80 0 0 {name=N7 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 80 -80 0 1 {name=l26 lab=VDD}
T {3-high stack} 25 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} -60 -80 0 0 {name=l28 lab=clock}
C {blare/nfet.sym} 0 80 0 0 {name=N8 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 80 80 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 20 140 0 1 {name=l31 lab=VSS}
T {minimum, light load} 25 100 0 0 0.2 0.2 {}
C {lab_pin.sym} -60 80 0 0 {name=l33 lab=X}
C {blare/nfet.sym} 320 80 0 0 {name=N9 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 400 80 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 340 140 0 1 {name=l36 lab=VSS}
T {minimum, light load} 345 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 80 0 0 {name=l38 lab=swallow}
C {blare/pfet.sym} 640 -80 0 0 {name=N10 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 720 -80 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 660 -140 0 1 {name=l41 lab=VDD}
T {precharge only} 665 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 -80 0 0 {name=l43 lab=clock}
C {blare/nfet.sym} 640 80 0 0 {name=N11 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 720 80 0 1 {name=l45 lab=VSS}
T {fast evaluate} 665 100 0 0 0.2 0.2 {}
C {blare/nfet.sym} 640 200 0 0 {name=N12 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 720 200 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 660 260 0 1 {name=l49 lab=VSS}
T {fast evaluate} 665 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 200 0 0 {name=l51 lab=clock}
C {blare/pfet.sym} 960 -80 0 0 {name=N13 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1040 -80 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 980 -140 0 1 {name=l54 lab=VDD}
T {clocks the counter} 985 -60 0 0 0.2 0.2 {}
C {blare/nfet.sym} 960 80 0 0 {name=N14 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1040 80 0 1 {name=l57 lab=VSS}
T {clocks the counter} 985 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 80 0 0 {name=l59 lab=clock}
C {blare/nfet.sym} 960 200 0 0 {name=N15 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1040 200 0 1 {name=l61 lab=VSS}
T {clocks the counter} 985 220 0 0 0.2 0.2 {}
C {blare/pfet.sym} 0 600 0 0 {name=N16 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 80 600 0 1 {name=l64 lab=VDD}
C {lab_pin.sym} 20 540 0 1 {name=l65 lab=VDD}
T {minimum, light load} 25 620 0 0 0.2 0.2 {}
C {lab_pin.sym} -60 600 0 0 {name=l67 lab=X}
C {blare/pfet.sym} 0 720 0 0 {name=N17 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 80 720 0 1 {name=l69 lab=VDD}
T {minimum, light load} 25 740 0 0 0.2 0.2 {}
C {lab_pin.sym} -60 720 0 0 {name=l71 lab=clock}
C {blare/nfet.sym} 0 880 0 0 {name=N18 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 80 880 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 20 940 0 1 {name=l74 lab=VSS}
T {minimum, light load} 25 900 0 0 0.2 0.2 {}
C {lab_pin.sym} -60 880 0 0 {name=l76 lab=X}
C {blare/pfet.sym} 640 720 0 0 {name=N19 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 720 720 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 660 660 0 1 {name=l79 lab=VDD}
T {precharge only} 665 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 720 0 0 {name=l81 lab=clock}
C {blare/nfet.sym} 640 880 0 0 {name=N20 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 720 880 0 1 {name=l83 lab=VSS}
T {fast evaluate, small output dip} 665 900 0 0 0.2 0.2 {}
C {blare/nfet.sym} 640 1000 0 0 {name=N21 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 720 1000 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 660 1060 0 1 {name=l87 lab=VSS}
T {fast evaluate, small output dip} 665 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 1000 0 0 {name=l89 lab=clock}
C {blare/pfet.sym} 960 720 0 0 {name=N22 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1040 720 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 980 660 0 1 {name=l92 lab=VDD}
T {minimum, light load} 985 740 0 0 0.2 0.2 {}
C {blare/nfet.sym} 960 880 0 0 {name=N23 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1040 880 0 1 {name=l95 lab=VSS}
T {minimum, light load} 985 900 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 880 0 0 {name=l97 lab=clock}
C {blare/nfet.sym} 960 1000 0 0 {name=N24 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1040 1000 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 980 1060 0 1 {name=l100 lab=VSS}
T {minimum, light load} 985 1020 0 0 0.2 0.2 {}
C {blare/pfet.sym} 1280 600 0 0 {name=N25 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1360 600 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 1300 540 0 1 {name=l104 lab=VDD}
T {minimum, light load} 1305 620 0 0 0.2 0.2 {}
C {blare/pfet.sym} 1280 720 0 0 {name=N26 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1360 720 0 1 {name=l107 lab=VDD}
T {minimum, light load} 1305 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1240 720 0 0 {name=l109 lab=MCB}
C {blare/pfet.sym} 1280 -80 0 0 {name=N27 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1360 -80 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 1300 -140 0 1 {name=l112 lab=VDD}
T {holds X high while held} 1305 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -80 0 0 {name=l114 lab=RUN}
C {blare/nfet.sym} 960 320 0 0 {name=N28 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1040 320 0 1 {name=l116 lab=VSS}
C {lab_pin.sym} 980 380 0 1 {name=l117 lab=VSS}
T {3-high stack, wide to keep the X fall} 985 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 320 0 0 {name=l119 lab=RUN}
C {blare/nfet.sym} 1280 880 0 0 {name=N29 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1360 880 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 1300 940 0 1 {name=l122 lab=VSS}
T {minimum, light load} 1305 900 0 0 0.2 0.2 {}
C {blare/nfet.sym} 1560 880 0 0 {name=N30 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1640 880 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 1580 940 0 1 {name=l126 lab=VSS}
T {minimum, light load} 1585 900 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 880 0 0 {name=l128 lab=MCB}
C {lab_pin.sym} 600 -640 0 1 {name=l129 lab=clock}
C {lab_wire.sym} 20 -260 0 0 {name=l130 lab=x_up1}
C {lab_wire.sym} 20 -140 0 0 {name=l131 lab=x_up2}
C {lab_wire.sym} 140 0 0 0 {name=l132 lab=x_stage1}
C {lab_wire.sym} 660 140 0 0 {name=l133 lab=x_down2}
C {lab_wire.sym} 720 0 0 0 {name=l134 lab=x_stage2}
C {lab_wire.sym} 980 140 0 0 {name=l135 lab=x_down3}
C {lab_wire.sym} 980 260 0 0 {name=l136 lab=x_down4}
C {lab_wire.sym} 20 660 0 0 {name=l137 lab=y_up1}
C {lab_wire.sym} 140 800 0 0 {name=l138 lab=y_stage1}
C {lab_wire.sym} 660 940 0 0 {name=l139 lab=y_down2}
C {lab_wire.sym} 720 800 0 0 {name=l140 lab=y_stage2}
C {lab_wire.sym} 980 940 0 0 {name=l141 lab=y_down3}
C {lab_wire.sym} 1300 660 0 0 {name=l142 lab=w_up}
C {lab_pin.sym} 1700 800 0 1 {name=l143 lab=swallow}
C {ipin.sym} -200 -640 0 0 {name=p1 lab=CK}
C {ipin.sym} -200 -920 0 0 {name=p2 lab=RUN}
C {ipin.sym} -200 -880 0 0 {name=p3 lab=MCB}
C {opin.sym} 1760 -840 0 0 {name=p4 lab=CKB}
C {opin.sym} 1760 0 0 0 {name=p5 lab=X}
C {opin.sym} 1760 1120 0 0 {name=p6 lab=YB}
C {iopin.sym} -200 -1040 0 1 {name=p7 lab=VDD}
C {iopin.sym} -200 -1000 0 1 {name=p8 lab=VSS}
