v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {coupling capacitor, sets the fine step} -70 50 0 0 0.2 0.2 {}
C {blare/cap.sym} 0 0 0 0 {name=C1 value=\{0.62f*cap_scale\}}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=A}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=X}
T {holds X, so its wire moves the step by 3 %} 250 50 0 0 0.2 0.2 {}
C {blare/cap.sym} 320 0 0 0 {name=C2 value=\{4.0f*cap_scale\}}
C {lab_pin.sym} 320 -30 0 1 {name=l3 lab=X}
C {lab_pin.sym} 320 30 0 1 {name=l4 lab=VDD}
T {shorts C2 within 4 ps at typical} 570 50 0 0 0.2 0.2 {}
C {blare/pfet.sym} 640 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 660 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l6 lab=F}
C {lab_pin.sym} 660 30 0 1 {name=l7 lab=X}
C {lab_pin.sym} 660 0 0 1 {name=l8 lab=VDD}
T {DC path for X, settles within 1 ns} 890 50 0 0 0.2 0.2 {}
C {blare/res.sym} 960 0 0 0 {name=R1 value=\{200k*res_scale\}}
C {lab_pin.sym} 960 -30 0 1 {name=l9 lab=X}
C {lab_pin.sym} 960 30 0 1 {name=l10 lab=VDD}
C {iopin.sym} -400 -160 0 0 {name=p1 lab=A}
C {ipin.sym} -400 -200 0 0 {name=p2 lab=F}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=VDD}
