v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dco_stage.sch   Pseudo-differential ring stage with keepers} -200 -320 0 0 0.4 0.4 {}
N 20 -80 80 -80 {lab=VDD}
N 20 -140 20 -110 {lab=VDD}
N 20 80 80 80 {lab=VSS}
N 20 110 20 140 {lab=VSS}
N 20 360 80 360 {lab=VDD}
N 20 300 20 330 {lab=VDD}
N 20 520 80 520 {lab=VSS}
N 20 550 20 580 {lab=VSS}
N -40 -80 -20 -80 {lab=IP}
N -40 -80 -40 0 {lab=IP}
N -40 0 -40 80 {lab=IP}
N -40 80 -20 80 {lab=IP}
N -200 0 -40 0 {lab=IP}
N -40 360 -20 360 {lab=IN}
N -40 360 -40 440 {lab=IN}
N -40 440 -40 520 {lab=IN}
N -40 520 -20 520 {lab=IN}
N -200 440 -40 440 {lab=IN}
N 20 -50 20 0 {lab=OP}
N 20 0 20 50 {lab=OP}
N 20 390 20 440 {lab=ON}
N 20 440 20 490 {lab=ON}
N 740 140 780 140 {lab=VDD}
N 780 80 780 110 {lab=VDD}
N 740 300 780 300 {lab=VSS}
N 780 330 780 360 {lab=VSS}
N 580 140 620 140 {lab=VDD}
N 580 80 580 110 {lab=VDD}
N 580 300 620 300 {lab=VSS}
N 580 330 580 360 {lab=VSS}
N 580 170 580 240 {lab=OP}
N 580 240 580 270 {lab=OP}
N 780 170 780 240 {lab=ON}
N 780 240 780 270 {lab=ON}
N 520 140 540 140 {lab=ON}
N 520 140 520 200 {lab=ON}
N 520 200 520 300 {lab=ON}
N 520 300 540 300 {lab=ON}
N 820 140 840 140 {lab=OP}
N 840 140 840 200 {lab=OP}
N 840 200 840 300 {lab=OP}
N 820 300 840 300 {lab=OP}
N 580 240 620 240 {lab=OP}
N 620 240 740 200 {lab=OP}
N 740 200 840 200 {lab=OP}
N 740 240 780 240 {lab=ON}
N 740 240 620 200 {lab=ON}
N 520 200 620 200 {lab=ON}
N 20 0 840 0 {lab=OP}
N 840 0 1000 0 {lab=OP}
N 840 0 840 140 {lab=OP}
N 20 440 520 440 {lab=ON}
N 520 440 1000 440 {lab=ON}
N 520 300 520 440 {lab=ON}
C {blare/pfet.sym} 0 -80 0 0 {name=N1 model=pmos_lvt l=20n nfin=48}
C {lab_pin.sym} 80 -80 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -140 0 1 {name=l2 lab=VDD}
T {ring drive, sets speed} 25 -60 0 0 0.2 0.2 {}
C {blare/nfet.sym} 0 80 0 0 {name=N2 model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} 80 80 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 20 140 0 1 {name=l6 lab=VSS}
T {ring drive, sets speed} 25 100 0 0 0.2 0.2 {}
C {blare/pfet.sym} 0 360 0 0 {name=N3 model=pmos_lvt l=20n nfin=48}
C {lab_pin.sym} 80 360 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 20 300 0 1 {name=l10 lab=VDD}
T {ring drive, sets speed} 25 380 0 0 0.2 0.2 {}
C {blare/nfet.sym} 0 520 0 0 {name=N4 model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} 80 520 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 20 580 0 1 {name=l14 lab=VSS}
T {ring drive, sets speed} 25 540 0 0 0.2 0.2 {}
C {blare/pfet.sym} 800 140 0 1 {name=N5 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 740 140 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 780 80 0 0 {name=l18 lab=VDD}
T {keeper, a quarter of the drive} 860 150 0 0 0.2 0.2 {}
C {blare/nfet.sym} 800 300 0 1 {name=N6 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 740 300 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 780 360 0 0 {name=l22 lab=VSS}
T {keeper, a quarter of the drive} 860 310 0 0 0.2 0.2 {}
C {blare/pfet.sym} 560 140 0 0 {name=N7 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 620 140 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 580 80 0 1 {name=l26 lab=VDD}
T {keeper, a quarter of the drive} 585 160 0 0 0.2 0.2 {}
C {blare/nfet.sym} 560 300 0 0 {name=N8 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 620 300 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 580 360 0 1 {name=l30 lab=VSS}
T {keeper, a quarter of the drive} 585 320 0 0 0.2 0.2 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=IP}
C {ipin.sym} -200 440 0 0 {name=p2 lab=IN}
C {opin.sym} 1000 0 0 0 {name=p3 lab=OP}
C {opin.sym} 1000 440 0 0 {name=p4 lab=ON}
C {iopin.sym} -200 -240 0 1 {name=p5 lab=VDD}
C {iopin.sym} -200 -200 0 1 {name=p6 lab=VSS}
