v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tdc_stage.sch   Inhomogeneous pulse-shrinking line stage} -120 -320 0 0 0.4 0.4 {}
N -120 0 -40 0 {lab=IN}
N -40 -60 -40 0 {lab=IN}
N -40 0 -40 60 {lab=IN}
N -40 -60 -20 -60 {lab=IN}
N -40 60 -20 60 {lab=IN}
N 20 -120 20 -90 {lab=VDD}
N 20 90 20 120 {lab=VSS}
N 20 -30 20 0 {lab=MID}
N 20 0 20 30 {lab=MID}
N 20 0 160 0 {lab=MID}
N 160 0 320 0 {lab=MID}
N 320 0 400 0 {lab=MID}
N 320 -200 320 0 {lab=MID}
N 320 -200 840 -200 {lab=MID}
N 160 60 160 120 {lab=VSS}
N 400 -60 400 0 {lab=MID}
N 400 0 400 60 {lab=MID}
N 400 -60 420 -60 {lab=MID}
N 400 60 420 60 {lab=MID}
N 460 -120 460 -90 {lab=VDD}
N 460 90 460 120 {lab=VSS}
N 460 -30 460 0 {lab=OUT}
N 460 0 460 30 {lab=OUT}
N 460 0 600 0 {lab=OUT}
N 600 0 840 0 {lab=OUT}
N 600 60 600 120 {lab=VSS}
N 20 60 80 60 {lab=VSS}
N 20 -60 80 -60 {lab=VDD}
N 460 60 520 60 {lab=VSS}
N 460 -60 520 -60 {lab=VDD}
T {weak, the slow fall sets the shrink} 25 80 0 0 0.2 0.2 {}
C {blare/nfet.sym} 0 60 0 0 {name=N1 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 80 60 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 120 0 1 {name=l4 lab=VSS}
T {wide, with N4 cancels corner skew} 25 -40 0 0 0.2 0.2 {}
C {blare/pfet.sym} 0 -60 0 0 {name=N2 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 80 -60 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 20 -120 0 1 {name=l8 lab=VDD}
T {1.5 times N1, fast fall} 465 80 0 0 0.2 0.2 {}
C {blare/nfet.sym} 440 60 0 0 {name=N3 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 520 60 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 460 120 0 1 {name=l12 lab=VSS}
T {equal to N2, so the shrink rests on N1/N3} 465 -40 0 0 0.2 0.2 {}
C {blare/pfet.sym} 440 -60 0 0 {name=N4 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 520 -60 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 460 -120 0 1 {name=l16 lab=VDD}
T {sets the 12 ps stage delay} 175 40 0 0 0.2 0.2 {}
C {blare/cap.sym} 160 30 0 0 {name=C1 value=\{0.84f*cap_scale\}}
C {lab_pin.sym} 160 120 0 1 {name=l18 lab=VSS}
T {equal to C1, so pull-ups cancel} 615 40 0 0 0.2 0.2 {}
C {blare/cap.sym} 600 30 0 0 {name=C2 value=\{0.84f*cap_scale\}}
C {lab_pin.sym} 600 120 0 1 {name=l20 lab=VSS}
C {ipin.sym} -120 0 0 0 {name=p1 lab=IN}
C {opin.sym} 840 -200 0 0 {name=p2 lab=MID}
C {opin.sym} 840 0 0 0 {name=p3 lab=OUT}
C {iopin.sym} -120 -240 0 1 {name=p4 lab=VDD}
C {iopin.sym} -120 -200 0 1 {name=p5 lab=VSS}
