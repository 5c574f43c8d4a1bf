v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tdc_stage.sch   Inhomogeneous pulse-shrinking line stage} -420 -560 0 0 0.4 0.4 {}
T {weak, the slow fall sets the shrink} -70 50 0 0 0.2 0.2 {}
C {blare/nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=MID}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {wide, with N4 cancels corner skew} 230 50 0 0 0.2 0.2 {}
C {blare/pfet.sym} 300 0 0 0 {name=N2 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=MID}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=IN}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VDD}
T {1.5 times N1, fast fall} 530 50 0 0 0.2 0.2 {}
C {blare/nfet.sym} 600 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=OUT}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=MID}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VSS}
T {equal to N2, so the shrink rests on N1/N3} 830 50 0 0 0.2 0.2 {}
C {blare/pfet.sym} 900 0 0 0 {name=N4 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 920 30 0 1 {name=l14 lab=OUT}
C {lab_pin.sym} 880 0 0 0 {name=l15 lab=MID}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VDD}
T {sets the 12 ps stage delay} 1130 50 0 0 0.2 0.2 {}
C {blare/cap.sym} 1200 0 0 0 {name=C1 value=\{0.84f*cap_scale\}}
C {lab_pin.sym} 1200 -30 0 1 {name=l17 lab=MID}
C {lab_pin.sym} 1200 30 0 1 {name=l18 lab=VSS}
T {equal to C1, so pull-ups cancel} 1430 50 0 0 0.2 0.2 {}
C {blare/cap.sym} 1500 0 0 0 {name=C2 value=\{0.84f*cap_scale\}}
C {lab_pin.sym} 1500 -30 0 1 {name=l19 lab=OUT}
C {lab_pin.sym} 1500 30 0 1 {name=l20 lab=VSS}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=IN}
C {opin.sym} -250 -260 0 0 {name=p2 lab=MID}
C {opin.sym} -250 -220 0 0 {name=p3 lab=OUT}
C {iopin.sym} -250 -180 0 0 {name=p4 lab=VDD}
C {iopin.sym} -250 -140 0 0 {name=p5 lab=VSS}
