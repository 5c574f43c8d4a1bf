v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {writes PH within a short window} -60 50 0 0 0.2 0.2 {}
C {blare/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=D}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=l_up}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {writes PH within a short window} 260 50 0 0 0.2 0.2 {}
C {blare/pfet.sym} 320 0 0 0 {name=N2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 300 0 0 0 {name=l5 lab=ENB}
C {lab_pin.sym} 340 -30 0 1 {name=l6 lab=l_up}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=Q}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=VDD}
T {writes PH within a short window} 580 50 0 0 0.2 0.2 {}
C {blare/nfet.sym} 640 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 0 0 0 {name=l9 lab=EN}
C {lab_pin.sym} 660 -30 0 1 {name=l10 lab=Q}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=l_down}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=VSS}
T {writes PH within a short window} 900 50 0 0 0.2 0.2 {}
C {blare/nfet.sym} 960 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 940 0 0 0 {name=l13 lab=D}
C {lab_pin.sym} 980 -30 0 1 {name=l14 lab=l_down}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=VSS}
C {ipin.sym} -500 -200 0 0 {name=p1 lab=D}
C {ipin.sym} -500 -260 0 0 {name=p2 lab=EN}
C {ipin.sym} -500 -320 0 0 {name=p3 lab=ENB}
C {opin.sym} -500 -380 0 0 {name=p4 lab=Q}
C {iopin.sym} -500 -440 0 0 {name=p5 lab=VDD}
C {iopin.sym} -500 -500 0 0 {name=p6 lab=VSS}
