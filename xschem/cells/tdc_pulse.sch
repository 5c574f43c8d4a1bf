v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tdc_pulse.sch   Offset pulse from first to later edge} -420 -560 0 0 0.4 0.4 {}
T {one fin, reset only} -70 50 0 0 0.2 0.2 {}
C {blare/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=Y1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=A}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {one fin, reset only} 230 50 0 0 0.2 0.2 {}
C {blare/pfet.sym} 300 0 0 0 {name=N2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=Y1}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=SB}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=B}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VDD}
T {one fin, reset only} 530 50 0 0 0.2 0.2 {}
C {blare/pfet.sym} 600 0 0 0 {name=N3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=Y2}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=B}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VDD}
T {one fin, reset only} 830 50 0 0 0.2 0.2 {}
C {blare/pfet.sym} 900 0 0 0 {name=N4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=Y2}
C {lab_pin.sym} 920 30 0 1 {name=l14 lab=SB}
C {lab_pin.sym} 880 0 0 0 {name=l15 lab=A}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VDD}
T {wide, short start window near zero error} 1130 50 0 0 0.2 0.2 {}
C {blare/nfet.sym} 1200 0 0 0 {name=N5 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=SB}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=A}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=VSS}
T {wide, short start window near zero error} 1430 50 0 0 0.2 0.2 {}
C {blare/nfet.sym} 1500 0 0 0 {name=N6 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=SB}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=B}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=VSS}
T {one fin, reset only} -70 310 0 0 0.2 0.2 {}
C {blare/pfet.sym} 0 260 0 0 {name=N7 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 20 290 0 1 {name=l26 lab=CB}
C {lab_pin.sym} -20 260 0 0 {name=l27 lab=A}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=VDD}
T {one fin, reset only} 230 310 0 0 0.2 0.2 {}
C {blare/pfet.sym} 300 260 0 0 {name=N8 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 230 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 320 290 0 1 {name=l30 lab=CB}
C {lab_pin.sym} 280 260 0 0 {name=l31 lab=B}
C {lab_pin.sym} 320 260 0 1 {name=l32 lab=VDD}
T {wide, short stop window near zero error} 530 310 0 0 0.2 0.2 {}
C {blare/nfet.sym} 600 260 0 0 {name=N9 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 620 230 0 1 {name=l33 lab=CB}
C {lab_pin.sym} 580 260 0 0 {name=l34 lab=A}
C {lab_pin.sym} 620 290 0 1 {name=l35 lab=Z1}
C {lab_pin.sym} 620 260 0 1 {name=l36 lab=VSS}
T {wide, short stop window near zero error} 830 310 0 0 0.2 0.2 {}
C {blare/nfet.sym} 900 260 0 0 {name=N10 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 920 230 0 1 {name=l37 lab=Z1}
C {lab_pin.sym} 880 260 0 0 {name=l38 lab=B}
C {lab_pin.sym} 920 290 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 920 260 0 1 {name=l40 lab=VSS}
T {wide, short stop window near zero error} 1130 310 0 0 0.2 0.2 {}
C {blare/nfet.sym} 1200 260 0 0 {name=N11 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1220 230 0 1 {name=l41 lab=CB}
C {lab_pin.sym} 1180 260 0 0 {name=l42 lab=B}
C {lab_pin.sym} 1220 290 0 1 {name=l43 lab=Z2}
C {lab_pin.sym} 1220 260 0 1 {name=l44 lab=VSS}
T {wide, short stop window near zero error} 1430 310 0 0 0.2 0.2 {}
C {blare/nfet.sym} 1500 260 0 0 {name=N12 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1520 230 0 1 {name=l45 lab=Z2}
C {lab_pin.sym} 1480 260 0 0 {name=l46 lab=A}
C {lab_pin.sym} 1520 290 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1520 260 0 1 {name=l48 lab=VSS}
T {wire only, keeps the stop node fast} -70 570 0 0 0.2 0.2 {}
C {blare/cap.sym} 0 520 0 0 {name=C1 value=\{0.1f*cap_scale\}}
C {lab_pin.sym} 0 490 0 1 {name=l49 lab=CB}
C {lab_pin.sym} 0 550 0 1 {name=l50 lab=VSS}
T {two fins, STOP falls at reset only} 230 570 0 0 0.2 0.2 {}
C {blare/nfet.sym} 300 520 0 0 {name=N13 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 490 0 1 {name=l51 lab=STOP}
C {lab_pin.sym} 280 520 0 0 {name=l52 lab=CB}
C {lab_pin.sym} 320 550 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 320 520 0 1 {name=l54 lab=VSS}
T {four fins against mismatch of the offset} 530 570 0 0 0.2 0.2 {}
C {blare/pfet.sym} 600 520 0 0 {name=N14 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 620 490 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 620 550 0 1 {name=l56 lab=STOP}
C {lab_pin.sym} 580 520 0 0 {name=l57 lab=CB}
C {lab_pin.sym} 620 520 0 1 {name=l58 lab=VDD}
T {sets the offset pulse} 830 570 0 0 0.2 0.2 {}
C {blare/cap.sym} 900 520 0 0 {name=C2 value=\{12.4f*cap_scale\}}
C {lab_pin.sym} 900 490 0 1 {name=l59 lab=STOP}
C {lab_pin.sym} 900 550 0 1 {name=l60 lab=VSS}
T {small, keeps SB fast} 1130 570 0 0 0.2 0.2 {}
C {blare/pfet.sym} 1200 520 0 0 {name=N15 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 490 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1220 550 0 1 {name=l62 lab=Y3}
C {lab_pin.sym} 1180 520 0 0 {name=l63 lab=SB}
C {lab_pin.sym} 1220 520 0 1 {name=l64 lab=VDD}
T {wide against threshold mismatch on the slow STOP} 1430 570 0 0 0.2 0.2 {}
C {blare/pfet.sym} 1500 520 0 0 {name=N16 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1520 490 0 1 {name=l65 lab=Y3}
C {lab_pin.sym} 1520 550 0 1 {name=l66 lab=PX}
C {lab_pin.sym} 1480 520 0 0 {name=l67 lab=STOP}
C {lab_pin.sym} 1520 520 0 1 {name=l68 lab=VDD}
T {one fin, keeps SB fast} -70 830 0 0 0.2 0.2 {}
C {blare/nfet.sym} 0 780 0 0 {name=N17 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 750 0 1 {name=l69 lab=PX}
C {lab_pin.sym} -20 780 0 0 {name=l70 lab=SB}
C {lab_pin.sym} 20 810 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 20 780 0 1 {name=l72 lab=VSS}
T {wide against threshold mismatch on the slow STOP} 230 830 0 0 0.2 0.2 {}
C {blare/nfet.sym} 300 780 0 0 {name=N18 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 320 750 0 1 {name=l73 lab=PX}
C {lab_pin.sym} 280 780 0 0 {name=l74 lab=STOP}
C {lab_pin.sym} 320 810 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 320 780 0 1 {name=l76 lab=VSS}
T {two fins, light load on PX} 530 830 0 0 0.2 0.2 {}
C {blare/nfet.sym} 600 780 0 0 {name=N19 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 750 0 1 {name=l77 lab=PB}
C {lab_pin.sym} 580 780 0 0 {name=l78 lab=PX}
C {lab_pin.sym} 620 810 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 620 780 0 1 {name=l80 lab=VSS}
T {two fins, light load on PX} 830 830 0 0 0.2 0.2 {}
C {blare/pfet.sym} 900 780 0 0 {name=N20 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 750 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 920 810 0 1 {name=l82 lab=PB}
C {lab_pin.sym} 880 780 0 0 {name=l83 lab=PX}
C {lab_pin.sym} 920 780 0 1 {name=l84 lab=VDD}
T {six fins for the injection gate} 1130 830 0 0 0.2 0.2 {}
C {blare/nfet.sym} 1200 780 0 0 {name=N21 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1220 750 0 1 {name=l85 lab=P}
C {lab_pin.sym} 1180 780 0 0 {name=l86 lab=PB}
C {lab_pin.sym} 1220 810 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1220 780 0 1 {name=l88 lab=VSS}
T {six fins for the injection gate} 1430 830 0 0 0.2 0.2 {}
C {blare/pfet.sym} 1500 780 0 0 {name=N22 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1520 750 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 1520 810 0 1 {name=l90 lab=P}
C {lab_pin.sym} 1480 780 0 0 {name=l91 lab=PB}
C {lab_pin.sym} 1520 780 0 1 {name=l92 lab=VDD}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=A}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=B}
C {opin.sym} -250 -220 0 0 {name=p3 lab=P}
C {iopin.sym} -250 -180 0 0 {name=p4 lab=VDD}
C {iopin.sym} -250 -140 0 0 {name=p5 lab=VSS}
