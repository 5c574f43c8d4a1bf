v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tdc_arbiter.sch   Edge latches and sign arbiter} -420 -560 0 0 0.4 0.4 {}
T {must beat the keeper} -70 50 0 0 0.2 0.2 {}
C {blare/nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=AB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=REF}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {ends an overlong pulse} 230 50 0 0 0.2 0.2 {}
C {blare/nfet.sym} 300 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=AB}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=LIMIT}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
T {weak keeper} 530 50 0 0 0.2 0.2 {}
C {blare/pfet.sym} 600 0 0 0 {name=N3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=AB}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=A}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VDD}
T {weak keeper, source lifted by RST} 830 50 0 0 0.2 0.2 {}
C {blare/nfet.sym} 900 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=AB}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=A}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=RST}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VSS}
T {drives the pulse gates} 1130 50 0 0 0.2 0.2 {}
C {blare/nfet.sym} 1200 0 0 0 {name=N5 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=A}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=AB}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=VSS}
T {drives the pulse gates} 1430 50 0 0 0.2 0.2 {}
C {blare/pfet.sym} 1500 0 0 0 {name=N6 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1520 30 0 1 {name=l22 lab=A}
C {lab_pin.sym} 1480 0 0 0 {name=l23 lab=AB}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=VDD}
T {must beat the keeper} -70 310 0 0 0.2 0.2 {}
C {blare/nfet.sym} 0 260 0 0 {name=N7 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=BB}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=FB}
C {lab_pin.sym} 20 290 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=VSS}
T {ends an overlong pulse} 230 310 0 0 0.2 0.2 {}
C {blare/nfet.sym} 300 260 0 0 {name=N8 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 230 0 1 {name=l29 lab=BB}
C {lab_pin.sym} 280 260 0 0 {name=l30 lab=LIMIT}
C {lab_pin.sym} 320 290 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 320 260 0 1 {name=l32 lab=VSS}
T {weak keeper} 530 310 0 0 0.2 0.2 {}
C {blare/pfet.sym} 600 260 0 0 {name=N9 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 230 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 620 290 0 1 {name=l34 lab=BB}
C {lab_pin.sym} 580 260 0 0 {name=l35 lab=B}
C {lab_pin.sym} 620 260 0 1 {name=l36 lab=VDD}
T {weak keeper, source lifted by RST} 830 310 0 0 0.2 0.2 {}
C {blare/nfet.sym} 900 260 0 0 {name=N10 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 230 0 1 {name=l37 lab=BB}
C {lab_pin.sym} 880 260 0 0 {name=l38 lab=B}
C {lab_pin.sym} 920 290 0 1 {name=l39 lab=RST}
C {lab_pin.sym} 920 260 0 1 {name=l40 lab=VSS}
T {drives the pulse gates} 1130 310 0 0 0.2 0.2 {}
C {blare/nfet.sym} 1200 260 0 0 {name=N11 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1220 230 0 1 {name=l41 lab=B}
C {lab_pin.sym} 1180 260 0 0 {name=l42 lab=BB}
C {lab_pin.sym} 1220 290 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1220 260 0 1 {name=l44 lab=VSS}
T {drives the pulse gates} 1430 310 0 0 0.2 0.2 {}
C {blare/pfet.sym} 1500 260 0 0 {name=N12 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1520 230 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1520 290 0 1 {name=l46 lab=B}
C {lab_pin.sym} 1480 260 0 0 {name=l47 lab=BB}
C {lab_pin.sym} 1520 260 0 1 {name=l48 lab=VDD}
T {equal to N17 for a fair race} -70 570 0 0 0.2 0.2 {}
C {blare/pfet.sym} 0 520 0 0 {name=N13 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 490 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 20 550 0 1 {name=l50 lab=G1}
C {lab_pin.sym} -20 520 0 0 {name=l51 lab=A}
C {lab_pin.sym} 20 520 0 1 {name=l52 lab=VDD}
T {equal to N18 for a fair race} 230 570 0 0 0.2 0.2 {}
C {blare/pfet.sym} 300 520 0 0 {name=N14 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 490 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 320 550 0 1 {name=l54 lab=G1}
C {lab_pin.sym} 280 520 0 0 {name=l55 lab=SIGN}
C {lab_pin.sym} 320 520 0 1 {name=l56 lab=VDD}
T {equal to N19 for a fair race} 530 570 0 0 0.2 0.2 {}
C {blare/nfet.sym} 600 520 0 0 {name=N15 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 490 0 1 {name=l57 lab=G1}
C {lab_pin.sym} 580 520 0 0 {name=l58 lab=A}
C {lab_pin.sym} 620 550 0 1 {name=l59 lab=X1}
C {lab_pin.sym} 620 520 0 1 {name=l60 lab=VSS}
T {equal to N20 for a fair race} 830 570 0 0 0.2 0.2 {}
C {blare/nfet.sym} 900 520 0 0 {name=N16 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 490 0 1 {name=l61 lab=X1}
C {lab_pin.sym} 880 520 0 0 {name=l62 lab=SIGN}
C {lab_pin.sym} 920 550 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 920 520 0 1 {name=l64 lab=VSS}
T {equal to N13 for a fair race} 1130 570 0 0 0.2 0.2 {}
C {blare/pfet.sym} 1200 520 0 0 {name=N17 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 490 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1220 550 0 1 {name=l66 lab=SIGN}
C {lab_pin.sym} 1180 520 0 0 {name=l67 lab=B}
C {lab_pin.sym} 1220 520 0 1 {name=l68 lab=VDD}
T {equal to N14 for a fair race} 1430 570 0 0 0.2 0.2 {}
C {blare/pfet.sym} 1500 520 0 0 {name=N18 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 490 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1520 550 0 1 {name=l70 lab=SIGN}
C {lab_pin.sym} 1480 520 0 0 {name=l71 lab=G1}
C {lab_pin.sym} 1520 520 0 1 {name=l72 lab=VDD}
T {equal to N15 for a fair race} -70 830 0 0 0.2 0.2 {}
C {blare/nfet.sym} 0 780 0 0 {name=N19 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 750 0 1 {name=l73 lab=SIGN}
C {lab_pin.sym} -20 780 0 0 {name=l74 lab=B}
C {lab_pin.sym} 20 810 0 1 {name=l75 lab=X2}
C {lab_pin.sym} 20 780 0 1 {name=l76 lab=VSS}
T {equal to N16 for a fair race} 230 830 0 0 0.2 0.2 {}
C {blare/nfet.sym} 300 780 0 0 {name=N20 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 750 0 1 {name=l77 lab=X2}
C {lab_pin.sym} 280 780 0 0 {name=l78 lab=G1}
C {lab_pin.sym} 320 810 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 320 780 0 1 {name=l80 lab=VSS}
T {four fins, gate load like the SIGN load} 530 830 0 0 0.2 0.2 {}
C {blare/nfet.sym} 600 780 0 0 {name=N21 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 620 750 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 580 780 0 0 {name=l82 lab=G1}
C {lab_pin.sym} 620 810 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 620 780 0 1 {name=l84 lab=VSS}
C {ipin.sym} -400 -460 0 0 {name=p1 lab=REF}
C {ipin.sym} -400 -420 0 0 {name=p2 lab=FB}
C {ipin.sym} -400 -380 0 0 {name=p3 lab=RST}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=LIMIT}
C {opin.sym} -250 -300 0 0 {name=p5 lab=A}
C {opin.sym} -250 -260 0 0 {name=p6 lab=B}
C {opin.sym} -250 -220 0 0 {name=p7 lab=SIGN}
C {iopin.sym} -250 -180 0 0 {name=p8 lab=VDD}
C {iopin.sym} -250 -140 0 0 {name=p9 lab=VSS}
