v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tdc_trim.sch   Switched load of the offset delay, one unit} -420 -560 0 0 0.4 0.4 {}
T {one fin, static} -70 50 0 0 0.2 0.2 {}
C {blare/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=SWITCH}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=T}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {one fin, static} 230 50 0 0 0.2 0.2 {}
C {blare/nfet.sym} 300 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=SWITCH}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=T}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
T {pMOS, on over the whole fall of LOAD} 530 50 0 0 0.2 0.2 {}
C {blare/pfet.sym} 600 0 0 0 {name=N3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=LOAD}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=UNIT}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=SWITCH}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VDD}
T {a quarter step, scales with the line's capacitors} 830 50 0 0 0.2 0.2 {}
C {blare/cap.sym} 900 0 0 0 {name=C1 value=\{0.18f*cap_scale\}}
C {lab_pin.sym} 900 -30 0 1 {name=l13 lab=UNIT}
C {lab_pin.sym} 900 30 0 1 {name=l14 lab=VSS}
C {ipin.sym} -400 -380 0 0 {name=p1 lab=T}
C {iopin.sym} -250 -340 0 0 {name=p2 lab=LOAD}
C {iopin.sym} -250 -300 0 0 {name=p3 lab=VDD}
C {iopin.sym} -250 -260 0 0 {name=p4 lab=VSS}
