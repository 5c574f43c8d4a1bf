v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {series with the wire, sets the fine step} -70 50 0 0 0.2 0.2 {}
C {blare/cap.sym} 0 0 0 0 {name=C1 value=\{0.155f*cap_scale\}}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=A}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=X}
T {smallest switch, least residual} 250 50 0 0 0.2 0.2 {}
C {blare/pfet.sym} 320 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 300 0 0 0 {name=l4 lab=F}
C {lab_pin.sym} 340 30 0 1 {name=l5 lab=X}
C {lab_pin.sym} 340 0 0 1 {name=l6 lab=VDD}
T {DC path for X when the switch is off} 570 50 0 0 0.2 0.2 {}
C {blare/res.sym} 640 0 0 0 {name=R1 value=\{2000k*res_scale\}}
C {lab_pin.sym} 640 -30 0 1 {name=l7 lab=X}
C {lab_pin.sym} 640 30 0 1 {name=l8 lab=VDD}
C {iopin.sym} -400 -160 0 0 {name=p1 lab=A}
C {ipin.sym} -400 -200 0 0 {name=p2 lab=F}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=VDD}
