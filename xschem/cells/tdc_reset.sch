v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tdc_reset.sch   RST pulse from the logic clock} -420 -560 0 0 0.4 0.4 {}
T {one fin into 10 fF} -70 50 0 0 0.2 0.2 {}
C {blare/nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=E1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CKR}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {one fin into 10 fF} 230 50 0 0 0.2 0.2 {}
C {blare/pfet.sym} 300 0 0 0 {name=N2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=E1}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=CKR}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VDD}
T {start delay with C1} 530 50 0 0 0.2 0.2 {}
C {blare/res.sym} 600 0 0 0 {name=R1 value=\{10k*res_scale\}}
C {lab_pin.sym} 600 -30 0 1 {name=l9 lab=E1}
C {lab_pin.sym} 600 30 0 1 {name=l10 lab=STARTB}
T {start delay with R1} 830 50 0 0 0.2 0.2 {}
C {blare/cap.sym} 900 0 0 0 {name=C1 value=\{10f*cap_scale\}}
C {lab_pin.sym} 900 -30 0 1 {name=l11 lab=STARTB}
C {lab_pin.sym} 900 30 0 1 {name=l12 lab=VSS}
T {one fin into 15 fF} 1130 50 0 0 0.2 0.2 {}
C {blare/nfet.sym} 1200 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=E2}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=CKR}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSS}
T {one fin into 15 fF} 1430 50 0 0 0.2 0.2 {}
C {blare/pfet.sym} 1500 0 0 0 {name=N4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1520 30 0 1 {name=l18 lab=E2}
C {lab_pin.sym} 1480 0 0 0 {name=l19 lab=CKR}
C {lab_pin.sym} 1520 0 0 1 {name=l20 lab=VDD}
T {end delay with C2} -70 310 0 0 0.2 0.2 {}
C {blare/res.sym} 0 260 0 0 {name=R2 value=\{55k*res_scale\}}
C {lab_pin.sym} 0 230 0 1 {name=l21 lab=E2}
C {lab_pin.sym} 0 290 0 1 {name=l22 lab=E3}
T {end delay with R2} 230 310 0 0 0.2 0.2 {}
C {blare/cap.sym} 300 260 0 0 {name=C2 value=\{15f*cap_scale\}}
C {lab_pin.sym} 300 230 0 1 {name=l23 lab=E3}
C {lab_pin.sym} 300 290 0 1 {name=l24 lab=VSS}
T {one fin, squares the slow ramp} 530 310 0 0 0.2 0.2 {}
C {blare/nfet.sym} 600 260 0 0 {name=N5 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 230 0 1 {name=l25 lab=STOP}
C {lab_pin.sym} 580 260 0 0 {name=l26 lab=E3}
C {lab_pin.sym} 620 290 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 620 260 0 1 {name=l28 lab=VSS}
T {one fin, squares the slow ramp} 830 310 0 0 0.2 0.2 {}
C {blare/pfet.sym} 900 260 0 0 {name=N6 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 920 230 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 920 290 0 1 {name=l30 lab=STOP}
C {lab_pin.sym} 880 260 0 0 {name=l31 lab=E3}
C {lab_pin.sym} 920 260 0 1 {name=l32 lab=VDD}
T {three fins for the series pull-up} 1130 310 0 0 0.2 0.2 {}
C {blare/pfet.sym} 1200 260 0 0 {name=N7 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1220 230 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1220 290 0 1 {name=l34 lab=Y}
C {lab_pin.sym} 1180 260 0 0 {name=l35 lab=STARTB}
C {lab_pin.sym} 1220 260 0 1 {name=l36 lab=VDD}
T {three fins for the series pull-up} 1430 310 0 0 0.2 0.2 {}
C {blare/pfet.sym} 1500 260 0 0 {name=N8 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1520 230 0 1 {name=l37 lab=Y}
C {lab_pin.sym} 1520 290 0 1 {name=l38 lab=RST}
C {lab_pin.sym} 1480 260 0 0 {name=l39 lab=STOP}
C {lab_pin.sym} 1520 260 0 1 {name=l40 lab=VDD}
T {three fins, sinks the keeper current} -70 570 0 0 0.2 0.2 {}
C {blare/nfet.sym} 0 520 0 0 {name=N9 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 490 0 1 {name=l41 lab=RST}
C {lab_pin.sym} -20 520 0 0 {name=l42 lab=STARTB}
C {lab_pin.sym} 20 550 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 20 520 0 1 {name=l44 lab=VSS}
T {three fins, sinks the keeper current} 230 570 0 0 0.2 0.2 {}
C {blare/nfet.sym} 300 520 0 0 {name=N10 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 320 490 0 1 {name=l45 lab=RST}
C {lab_pin.sym} 280 520 0 0 {name=l46 lab=STOP}
C {lab_pin.sym} 320 550 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 320 520 0 1 {name=l48 lab=VSS}
C {ipin.sym} -400 -260 0 0 {name=p1 lab=CKR}
C {opin.sym} -250 -220 0 0 {name=p2 lab=RST}
C {iopin.sym} -250 -180 0 0 {name=p3 lab=VDD}
C {iopin.sym} -250 -140 0 0 {name=p4 lab=VSS}
