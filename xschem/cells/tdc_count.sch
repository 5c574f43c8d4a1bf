v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tdc_count.sch   TSPC toggle flop with reset and held output} -420 -560 0 0 0.4 0.4 {}
T {two fins, toggles within a 14 ps clock} -70 50 0 0 0.2 0.2 {}
C {blare/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=X1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=QB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {two fins, toggles within a 14 ps clock} 230 50 0 0 0.2 0.2 {}
C {blare/pfet.sym} 300 0 0 0 {name=N2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=X1}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=D1}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=CK}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VDD}
T {two fins, toggles within a 14 ps clock} 530 50 0 0 0.2 0.2 {}
C {blare/nfet.sym} 600 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=D1}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=QB}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VSS}
T {two fins, precharge} 830 50 0 0 0.2 0.2 {}
C {blare/pfet.sym} 900 0 0 0 {name=N4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 920 30 0 1 {name=l14 lab=D2}
C {lab_pin.sym} 880 0 0 0 {name=l15 lab=CK}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VDD}
T {two fins, toggles within a 14 ps clock} 1130 50 0 0 0.2 0.2 {}
C {blare/nfet.sym} 1200 0 0 0 {name=N5 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=D2}
C {lab_pin.sym} 1220 30 0 1 {name=l18 lab=Y1}
C {lab_pin.sym} 1180 0 0 0 {name=l19 lab=D1}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=VSS}
T {two fins, toggles within a 14 ps clock} 1430 50 0 0 0.2 0.2 {}
C {blare/nfet.sym} 1500 0 0 0 {name=N6 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=Y1}
C {lab_pin.sym} 1520 30 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 1480 0 0 0 {name=l23 lab=CK}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=VSS}
T {two fins, beats the keeper N15} -70 310 0 0 0.2 0.2 {}
C {blare/pfet.sym} 0 260 0 0 {name=N7 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 20 290 0 1 {name=l26 lab=QB}
C {lab_pin.sym} -20 260 0 0 {name=l27 lab=D2}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=VDD}
T {clock next to QB, no charge sharing in hold} 230 310 0 0 0.2 0.2 {}
C {blare/nfet.sym} 300 260 0 0 {name=N8 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 230 0 1 {name=l29 lab=QB}
C {lab_pin.sym} 320 290 0 1 {name=l30 lab=Y2}
C {lab_pin.sym} 280 260 0 0 {name=l31 lab=CK}
C {lab_pin.sym} 320 260 0 1 {name=l32 lab=VSS}
T {two fins, drives the next bit} 530 310 0 0 0.2 0.2 {}
C {blare/nfet.sym} 600 260 0 0 {name=N9 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 230 0 1 {name=l33 lab=Y2}
C {lab_pin.sym} 620 290 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 580 260 0 0 {name=l35 lab=D2}
C {lab_pin.sym} 620 260 0 1 {name=l36 lab=VSS}
T {two fins, beats the keeper, clock is low in reset} 830 310 0 0 0.2 0.2 {}
C {blare/nfet.sym} 900 260 0 0 {name=N10 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 230 0 1 {name=l37 lab=QB}
C {lab_pin.sym} 920 290 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 880 260 0 0 {name=l39 lab=RST}
C {lab_pin.sym} 920 260 0 1 {name=l40 lab=VSS}
T {one fin, one logic load} 1130 310 0 0 0.2 0.2 {}
C {blare/nfet.sym} 1200 260 0 0 {name=N11 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 230 0 1 {name=l41 lab=Q}
C {lab_pin.sym} 1220 290 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 1180 260 0 0 {name=l43 lab=QB}
C {lab_pin.sym} 1220 260 0 1 {name=l44 lab=VSS}
T {one fin, one logic load} 1430 310 0 0 0.2 0.2 {}
C {blare/pfet.sym} 1500 260 0 0 {name=N12 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 230 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1520 290 0 1 {name=l46 lab=Q}
C {lab_pin.sym} 1480 260 0 0 {name=l47 lab=QB}
C {lab_pin.sym} 1520 260 0 1 {name=l48 lab=VDD}
T {keeper off while CK is high} -70 570 0 0 0.2 0.2 {}
C {blare/pfet.sym} 0 520 0 0 {name=N13 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 490 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 20 550 0 1 {name=l50 lab=KEEP}
C {lab_pin.sym} -20 520 0 0 {name=l51 lab=CK}
C {lab_pin.sym} 20 520 0 1 {name=l52 lab=VDD}
T {holds QB high, gated from D1 and not from the slow Q} 230 570 0 0 0.2 0.2 {}
C {blare/pfet.sym} 300 520 0 0 {name=N14 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 490 0 1 {name=l53 lab=KEEP}
C {lab_pin.sym} 320 550 0 1 {name=l54 lab=QB}
C {lab_pin.sym} 280 520 0 0 {name=l55 lab=D1}
C {lab_pin.sym} 320 520 0 1 {name=l56 lab=VDD}
T {holds QB low, D1 falls as QB rises} 530 570 0 0 0.2 0.2 {}
C {blare/nfet.sym} 600 520 0 0 {name=N15 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 490 0 1 {name=l57 lab=QB}
C {lab_pin.sym} 620 550 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 580 520 0 0 {name=l59 lab=D1}
C {lab_pin.sym} 620 520 0 1 {name=l60 lab=VSS}
C {ipin.sym} -400 -380 0 0 {name=p1 lab=CK}
C {ipin.sym} -400 -340 0 0 {name=p2 lab=RST}
C {opin.sym} -250 -300 0 0 {name=p3 lab=QB}
C {opin.sym} -250 -260 0 0 {name=p4 lab=Q}
C {iopin.sym} -250 -220 0 0 {name=p5 lab=VDD}
C {iopin.sym} -250 -180 0 0 {name=p6 lab=VSS}
