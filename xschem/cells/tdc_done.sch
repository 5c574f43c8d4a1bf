v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tdc_done.sch   Conversion complete flag} -420 -560 0 0 0.4 0.4 {}
T {one fin, one logic load} -70 50 0 0 0.2 0.2 {}
C {blare/nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=DONE}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=LAP1}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=X}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {one fin, one logic load} 230 50 0 0 0.2 0.2 {}
C {blare/nfet.sym} 300 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=X}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=LAP0}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
T {one fin, one logic load} 530 50 0 0 0.2 0.2 {}
C {blare/nfet.sym} 600 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=DONE}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=LAP2}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VSS}
T {two fins for the stack} 830 50 0 0 0.2 0.2 {}
C {blare/pfet.sym} 900 0 0 0 {name=N4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 920 30 0 1 {name=l14 lab=Y}
C {lab_pin.sym} 880 0 0 0 {name=l15 lab=LAP1}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VDD}
T {two fins for the stack} 1130 50 0 0 0.2 0.2 {}
C {blare/pfet.sym} 1200 0 0 0 {name=N5 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1220 30 0 1 {name=l18 lab=Y}
C {lab_pin.sym} 1180 0 0 0 {name=l19 lab=LAP0}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=VDD}
T {two fins for the stack} 1430 50 0 0 0.2 0.2 {}
C {blare/pfet.sym} 1500 0 0 0 {name=N6 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=Y}
C {lab_pin.sym} 1520 30 0 1 {name=l22 lab=DONE}
C {lab_pin.sym} 1480 0 0 0 {name=l23 lab=LAP2}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=VDD}
C {ipin.sym} -400 -340 0 0 {name=p1 lab=LAP0}
C {ipin.sym} -400 -300 0 0 {name=p2 lab=LAP1}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=LAP2}
C {opin.sym} -250 -220 0 0 {name=p4 lab=DONE}
C {iopin.sym} -250 -180 0 0 {name=p5 lab=VDD}
C {iopin.sym} -250 -140 0 0 {name=p6 lab=VSS}
