v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {light TC load} -60 50 0 0 0.2 0.2 {}
C {blare/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=D}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=up1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {light CK load} 260 50 0 0 0.2 0.2 {}
C {blare/pfet.sym} 320 0 0 0 {name=N2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 300 0 0 0 {name=l5 lab=CK}
C {lab_pin.sym} 340 -30 0 1 {name=l6 lab=up1}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=stage1}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=VDD}
T {light TC load} 580 50 0 0 0.2 0.2 {}
C {blare/nfet.sym} 640 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 0 0 0 {name=l9 lab=D}
C {lab_pin.sym} 660 -30 0 1 {name=l10 lab=stage1}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=VSS}
T {precharge only} 900 50 0 0 0.2 0.2 {}
C {blare/pfet.sym} 960 0 0 0 {name=N4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 940 0 0 0 {name=l13 lab=CK}
C {lab_pin.sym} 980 -30 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=stage2}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=VDD}
T {fast evaluate} 1220 50 0 0 0.2 0.2 {}
C {blare/nfet.sym} 1280 0 0 0 {name=N5 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1260 0 0 0 {name=l17 lab=stage1}
C {lab_pin.sym} 1300 -30 0 1 {name=l18 lab=stage2}
C {lab_pin.sym} 1300 30 0 1 {name=l19 lab=down2}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=VSS}
T {fast evaluate} -60 270 0 0 0.2 0.2 {}
C {blare/nfet.sym} 0 220 0 0 {name=N6 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 220 0 0 {name=l21 lab=CK}
C {lab_pin.sym} 20 190 0 1 {name=l22 lab=down2}
C {lab_pin.sym} 20 250 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 220 0 1 {name=l24 lab=VSS}
T {drives output inverter} 260 270 0 0 0.2 0.2 {}
C {blare/pfet.sym} 320 220 0 0 {name=N7 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 300 220 0 0 {name=l25 lab=stage2}
C {lab_pin.sym} 340 190 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 340 250 0 1 {name=l27 lab=sampled_b}
C {lab_pin.sym} 340 220 0 1 {name=l28 lab=VDD}
T {drives output inverter} 580 270 0 0 0.2 0.2 {}
C {blare/nfet.sym} 640 220 0 0 {name=N8 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 220 0 0 {name=l29 lab=CK}
C {lab_pin.sym} 660 190 0 1 {name=l30 lab=sampled_b}
C {lab_pin.sym} 660 250 0 1 {name=l31 lab=down3}
C {lab_pin.sym} 660 220 0 1 {name=l32 lab=VSS}
T {drives output inverter} 900 270 0 0 0.2 0.2 {}
C {blare/nfet.sym} 960 220 0 0 {name=N9 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 940 220 0 0 {name=l33 lab=stage2}
C {lab_pin.sym} 980 190 0 1 {name=l34 lab=down3}
C {lab_pin.sym} 980 250 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 980 220 0 1 {name=l36 lab=VSS}
T {two 4-fin TDC inputs} 1220 270 0 0 0.2 0.2 {}
C {blare/pfet.sym} 1280 220 0 0 {name=N10 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1260 220 0 0 {name=l37 lab=sampled_b}
C {lab_pin.sym} 1300 190 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 1300 250 0 1 {name=l39 lab=FB}
C {lab_pin.sym} 1300 220 0 1 {name=l40 lab=VDD}
T {two 4-fin TDC inputs} -60 490 0 0 0.2 0.2 {}
C {blare/nfet.sym} 0 440 0 0 {name=N11 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} -20 440 0 0 {name=l41 lab=sampled_b}
C {lab_pin.sym} 20 410 0 1 {name=l42 lab=FB}
C {lab_pin.sym} 20 470 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 20 440 0 1 {name=l44 lab=VSS}
C {ipin.sym} -500 -200 0 0 {name=p1 lab=D}
C {ipin.sym} -500 -260 0 0 {name=p2 lab=CK}
C {opin.sym} -500 -320 0 0 {name=p3 lab=FB}
C {iopin.sym} -500 -380 0 0 {name=p4 lab=VDD}
C {iopin.sym} -500 -440 0 0 {name=p5 lab=VSS}
