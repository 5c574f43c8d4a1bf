v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring drive, sets speed} -70 50 0 0 0.2 0.2 {}
C {blare/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=48}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=OP}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {holds OP high when stopped} 250 50 0 0 0.2 0.2 {}
C {blare/pfet.sym} 320 0 0 0 {name=N2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=OP}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=VDD}
T {ring drive, sets speed} 570 50 0 0 0.2 0.2 {}
C {blare/nfet.sym} 640 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=OP}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=IP}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=XN}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=VSS}
T {twice the drive, stack loss} 890 50 0 0 0.2 0.2 {}
C {blare/nfet.sym} 960 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=96}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=XN}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=VSS}
T {twice the drive, stack loss} 1210 50 0 0 0.2 0.2 {}
C {blare/pfet.sym} 1280 0 0 0 {name=N5 model=pmos_lvt l=20n nfin=96}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=ENB}
C {lab_pin.sym} 1300 30 0 1 {name=l19 lab=XP}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=VDD}
T {ring drive, sets speed} 1530 50 0 0 0.2 0.2 {}
C {blare/pfet.sym} 1600 0 0 0 {name=N6 model=pmos_lvt l=20n nfin=48}
C {lab_pin.sym} 1620 -30 0 1 {name=l21 lab=XP}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=IN}
C {lab_pin.sym} 1620 30 0 1 {name=l23 lab=ON}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=VDD}
T {ring drive, sets speed} -70 270 0 0 0.2 0.2 {}
C {blare/nfet.sym} 0 220 0 0 {name=N7 model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} 20 190 0 1 {name=l25 lab=ON}
C {lab_pin.sym} -20 220 0 0 {name=l26 lab=IN}
C {lab_pin.sym} 20 250 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 220 0 1 {name=l28 lab=VSS}
T {holds ON low when stopped} 250 270 0 0 0.2 0.2 {}
C {blare/nfet.sym} 320 220 0 0 {name=N8 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 190 0 1 {name=l29 lab=ON}
C {lab_pin.sym} 300 220 0 0 {name=l30 lab=ENB}
C {lab_pin.sym} 340 250 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 340 220 0 1 {name=l32 lab=VSS}
T {static, holds ENB against ring kick} 570 270 0 0 0.2 0.2 {}
C {blare/pfet.sym} 640 220 0 0 {name=N9 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 660 190 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 620 220 0 0 {name=l34 lab=EN}
C {lab_pin.sym} 660 250 0 1 {name=l35 lab=ENB}
C {lab_pin.sym} 660 220 0 1 {name=l36 lab=VDD}
T {static, holds ENB against ring kick} 890 270 0 0 0.2 0.2 {}
C {blare/nfet.sym} 960 220 0 0 {name=N10 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 980 190 0 1 {name=l37 lab=ENB}
C {lab_pin.sym} 940 220 0 0 {name=l38 lab=EN}
C {lab_pin.sym} 980 250 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 980 220 0 1 {name=l40 lab=VSS}
T {keeper, a quarter of the drive} 1210 270 0 0 0.2 0.2 {}
C {blare/pfet.sym} 1280 220 0 0 {name=N11 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1300 190 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1260 220 0 0 {name=l42 lab=OP}
C {lab_pin.sym} 1300 250 0 1 {name=l43 lab=ON}
C {lab_pin.sym} 1300 220 0 1 {name=l44 lab=VDD}
T {keeper, a quarter of the drive} 1530 270 0 0 0.2 0.2 {}
C {blare/nfet.sym} 1600 220 0 0 {name=N12 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1620 190 0 1 {name=l45 lab=ON}
C {lab_pin.sym} 1580 220 0 0 {name=l46 lab=OP}
C {lab_pin.sym} 1620 250 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1620 220 0 1 {name=l48 lab=VSS}
T {keeper, a quarter of the drive} -70 490 0 0 0.2 0.2 {}
C {blare/pfet.sym} 0 440 0 0 {name=N13 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 20 410 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} -20 440 0 0 {name=l50 lab=ON}
C {lab_pin.sym} 20 470 0 1 {name=l51 lab=OP}
C {lab_pin.sym} 20 440 0 1 {name=l52 lab=VDD}
T {keeper, a quarter of the drive} 250 490 0 0 0.2 0.2 {}
C {blare/nfet.sym} 320 440 0 0 {name=N14 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 340 410 0 1 {name=l53 lab=OP}
C {lab_pin.sym} 300 440 0 0 {name=l54 lab=ON}
C {lab_pin.sym} 340 470 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 340 440 0 1 {name=l56 lab=VSS}
C {ipin.sym} -400 -160 0 0 {name=p1 lab=IP}
C {ipin.sym} -400 -200 0 0 {name=p2 lab=IN}
C {opin.sym} -400 -240 0 0 {name=p3 lab=OP}
C {opin.sym} -400 -280 0 0 {name=p4 lab=ON}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=EN}
C {iopin.sym} -400 -360 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -400 0 0 {name=p7 lab=VSS}
