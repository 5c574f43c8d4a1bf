v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {matches a clock input} -70 50 0 0 0.2 0.2 {}
C {blare/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=Y0}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {matches a clock input} 250 50 0 0 0.2 0.2 {}
C {blare/nfet.sym} 320 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=Y0}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=A}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=VSS}
T {next gate, a bare output stalls ngspice} 570 50 0 0 0.2 0.2 {}
C {blare/cap.sym} 640 0 0 0 {name=C1 value=\{1f*cap_scale\}}
C {lab_pin.sym} 640 -30 0 1 {name=l9 lab=Y0}
C {lab_pin.sym} 640 30 0 1 {name=l10 lab=VSS}
T {matches a clock input} 890 50 0 0 0.2 0.2 {}
C {blare/pfet.sym} 960 0 0 0 {name=N3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 980 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 940 0 0 0 {name=l12 lab=A}
C {lab_pin.sym} 980 30 0 1 {name=l13 lab=Y1}
C {lab_pin.sym} 980 0 0 1 {name=l14 lab=VDD}
T {matches a clock input} 1210 50 0 0 0.2 0.2 {}
C {blare/nfet.sym} 1280 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1300 -30 0 1 {name=l15 lab=Y1}
C {lab_pin.sym} 1260 0 0 0 {name=l16 lab=A}
C {lab_pin.sym} 1300 30 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 1300 0 0 1 {name=l18 lab=VSS}
T {next gate, a bare output stalls ngspice} 1530 50 0 0 0.2 0.2 {}
C {blare/cap.sym} 1600 0 0 0 {name=C2 value=\{1f*cap_scale\}}
C {lab_pin.sym} 1600 -30 0 1 {name=l19 lab=Y1}
C {lab_pin.sym} 1600 30 0 1 {name=l20 lab=VSS}
C {ipin.sym} -400 -160 0 0 {name=p1 lab=A}
C {iopin.sym} -400 -200 0 0 {name=p2 lab=VDD}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=VSS}
