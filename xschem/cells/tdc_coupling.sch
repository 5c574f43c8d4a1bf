v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tdc_coupling.sch   Line stage 15 with pulse injection and clear} -420 -560 0 0 0.4 0.4 {}
T {as in a line stage} -70 50 0 0 0.2 0.2 {}
C {blare/nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=MID}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {as in a line stage} 230 50 0 0 0.2 0.2 {}
C {blare/pfet.sym} 300 0 0 0 {name=N2 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=MID}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=IN}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VDD}
T {twice N2, wins the injection} 530 50 0 0 0.2 0.2 {}
C {blare/nfet.sym} 600 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=MID}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=P}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VSS}
T {less than a stage, N3 drain loads MID} 830 50 0 0 0.2 0.2 {}
C {blare/cap.sym} 900 0 0 0 {name=C1 value=\{0.5f*cap_scale\}}
C {lab_pin.sym} 900 -30 0 1 {name=l13 lab=MID}
C {lab_pin.sym} 900 30 0 1 {name=l14 lab=VSS}
T {as in a line stage} 1130 50 0 0 0.2 0.2 {}
C {blare/nfet.sym} 1200 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 lab=OUT}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=MID}
C {lab_pin.sym} 1220 30 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l18 lab=VSS}
T {as in a line stage} 1430 50 0 0 0.2 0.2 {}
C {blare/pfet.sym} 1500 0 0 0 {name=N5 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1520 -30 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 1520 30 0 1 {name=l20 lab=OUT}
C {lab_pin.sym} 1480 0 0 0 {name=l21 lab=MID}
C {lab_pin.sym} 1520 0 0 1 {name=l22 lab=VDD}
T {beats N5, so RST clears a latched line} -70 310 0 0 0.2 0.2 {}
C {blare/nfet.sym} 0 260 0 0 {name=N6 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 20 230 0 1 {name=l23 lab=OUT}
C {lab_pin.sym} -20 260 0 0 {name=l24 lab=RST}
C {lab_pin.sym} 20 290 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 20 260 0 1 {name=l26 lab=VSS}
T {less than a stage, N6 drain loads OUT} 230 310 0 0 0.2 0.2 {}
C {blare/cap.sym} 300 260 0 0 {name=C2 value=\{0.6f*cap_scale\}}
C {lab_pin.sym} 300 230 0 1 {name=l27 lab=OUT}
C {lab_pin.sym} 300 290 0 1 {name=l28 lab=VSS}
C {ipin.sym} -400 -380 0 0 {name=p1 lab=IN}
C {ipin.sym} -400 -340 0 0 {name=p2 lab=P}
C {ipin.sym} -400 -300 0 0 {name=p3 lab=RST}
C {opin.sym} -250 -260 0 0 {name=p4 lab=MID}
C {opin.sym} -250 -220 0 0 {name=p5 lab=OUT}
C {iopin.sym} -250 -180 0 0 {name=p6 lab=VDD}
C {iopin.sym} -250 -140 0 0 {name=p7 lab=VSS}
