v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dco_stage_enable.sch   Ring stage with enable and keepers} -200 -320 0 0 0.4 0.4 {}
N 20 -80 80 -80 {lab=VDD}
N 20 -140 20 -110 {lab=VDD}
N 300 -80 360 -80 {lab=VDD}
N 300 -140 300 -110 {lab=VDD}
N 220 -80 260 -80 {lab=EN}
N 20 80 80 80 {lab=VSS}
N 20 200 80 200 {lab=VSS}
N 20 230 20 260 {lab=VSS}
N -40 -80 -20 -80 {lab=IP}
N -40 -80 -40 0 {lab=IP}
N -40 0 -40 80 {lab=IP}
N -40 80 -20 80 {lab=IP}
N -200 0 -40 0 {lab=IP}
N -200 200 -20 200 {lab=EN}
N 20 -50 20 0 {lab=OP}
N 20 0 20 50 {lab=OP}
N 300 -50 300 0 {lab=OP}
N 20 110 20 140 {lab=XN}
N 20 140 20 170 {lab=XN}
N 20 400 80 400 {lab=VDD}
N 20 340 20 370 {lab=VDD}
N -60 400 -20 400 {lab=ENB}
N 20 520 80 520 {lab=VDD}
N 20 680 80 680 {lab=VSS}
N 20 710 20 740 {lab=VSS}
N 300 680 360 680 {lab=VSS}
N 300 710 300 740 {lab=VSS}
N 220 680 260 680 {lab=ENB}
N -40 520 -20 520 {lab=IN}
N -40 520 -40 600 {lab=IN}
N -40 600 -40 680 {lab=IN}
N -40 680 -20 680 {lab=IN}
N -200 600 -40 600 {lab=IN}
N 20 430 20 460 {lab=XP}
N 20 460 20 490 {lab=XP}
N 20 550 20 600 {lab=ON}
N 20 600 20 650 {lab=ON}
N 300 600 300 650 {lab=ON}
N 20 860 80 860 {lab=VDD}
N 20 800 20 830 {lab=VDD}
N 20 1020 80 1020 {lab=VSS}
N 20 1050 20 1080 {lab=VSS}
N -40 860 -20 860 {lab=EN}
N -40 860 -40 940 {lab=EN}
N -40 940 -40 1020 {lab=EN}
N -40 1020 -20 1020 {lab=EN}
N -80 940 -40 940 {lab=EN}
N 20 890 20 940 {lab=ENB}
N 20 940 20 990 {lab=ENB}
N 20 940 140 940 {lab=ENB}
N 740 220 780 220 {lab=VDD}
N 780 160 780 190 {lab=VDD}
N 740 380 780 380 {lab=VSS}
N 780 410 780 440 {lab=VSS}
N 580 220 620 220 {lab=VDD}
N 580 160 580 190 {lab=VDD}
N 580 380 620 380 {lab=VSS}
N 580 410 580 440 {lab=VSS}
N 580 250 580 320 {lab=OP}
N 580 320 580 350 {lab=OP}
N 780 250 780 320 {lab=ON}
N 780 320 780 350 {lab=ON}
N 520 220 540 220 {lab=ON}
N 520 220 520 280 {lab=ON}
N 520 280 520 380 {lab=ON}
N 520 380 540 380 {lab=ON}
N 820 220 840 220 {lab=OP}
N 840 220 840 280 {lab=OP}
N 840 280 840 380 {lab=OP}
N 820 380 840 380 {lab=OP}
N 580 320 620 320 {lab=OP}
N 620 320 740 280 {lab=OP}
N 740 280 840 280 {lab=OP}
N 740 320 780 320 {lab=ON}
N 740 320 620 280 {lab=ON}
N 520 280 620 280 {lab=ON}
N 20 0 300 0 {lab=OP}
N 300 0 840 0 {lab=OP}
N 840 0 1000 0 {lab=OP}
N 840 0 840 220 {lab=OP}
N 20 600 300 600 {lab=ON}
N 300 600 520 600 {lab=ON}
N 520 600 1000 600 {lab=ON}
N 520 380 520 600 {lab=ON}
C {blare/pfet.sym} 0 -80 0 0 {name=N1 model=pmos_lvt l=20n nfin=48}
C {lab_pin.sym} 80 -80 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -140 0 1 {name=l2 lab=VDD}
T {ring drive, sets speed} 25 -60 0 0 0.2 0.2 {}
C {blare/pfet.sym} 280 -80 0 0 {name=N2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 360 -80 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 300 -140 0 1 {name=l6 lab=VDD}
T {holds OP high when stopped} 305 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -80 0 0 {name=l8 lab=EN}
C {blare/nfet.sym} 0 80 0 0 {name=N3 model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} 80 80 0 1 {name=l10 lab=VSS}
T {ring drive, sets speed} 25 100 0 0 0.2 0.2 {}
C {blare/nfet.sym} 0 200 0 0 {name=N4 model=nmos_lvt l=20n nfin=96}
C {lab_pin.sym} 80 200 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 20 260 0 1 {name=l14 lab=VSS}
T {twice the drive, stack loss} 25 220 0 0 0.2 0.2 {}
C {lab_wire.sym} 20 140 0 0 {name=l16 lab=XN}
C {blare/pfet.sym} 0 400 0 0 {name=N5 model=pmos_lvt l=20n nfin=96}
C {lab_pin.sym} 80 400 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 20 340 0 1 {name=l19 lab=VDD}
T {twice the drive, stack loss} 25 420 0 0 0.2 0.2 {}
C {lab_pin.sym} -60 400 0 0 {name=l21 lab=ENB}
C {blare/pfet.sym} 0 520 0 0 {name=N6 model=pmos_lvt l=20n nfin=48}
C {lab_pin.sym} 80 520 0 1 {name=l23 lab=VDD}
T {ring drive, sets speed} 25 540 0 0 0.2 0.2 {}
C {blare/nfet.sym} 0 680 0 0 {name=N7 model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} 80 680 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 20 740 0 1 {name=l27 lab=VSS}
T {ring drive, sets speed} 25 700 0 0 0.2 0.2 {}
C {blare/nfet.sym} 280 680 0 0 {name=N8 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 360 680 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 300 740 0 1 {name=l31 lab=VSS}
T {holds ON low when stopped} 305 700 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 680 0 0 {name=l33 lab=ENB}
C {lab_wire.sym} 20 460 0 0 {name=l34 lab=XP}
C {blare/pfet.sym} 0 860 0 0 {name=N9 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 80 860 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 20 800 0 1 {name=l37 lab=VDD}
T {static, holds ENB against ring kick} 25 880 0 0 0.2 0.2 {}
C {blare/nfet.sym} 0 1020 0 0 {name=N10 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 80 1020 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 20 1080 0 1 {name=l41 lab=VSS}
T {static, holds ENB against ring kick} 25 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} -80 940 0 0 {name=l43 lab=EN}
C {lab_pin.sym} 140 940 0 1 {name=l44 lab=ENB}
C {blare/pfet.sym} 800 220 0 1 {name=N11 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 740 220 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 780 160 0 0 {name=l47 lab=VDD}
T {keeper, a quarter of the drive} 860 230 0 0 0.2 0.2 {}
C {blare/nfet.sym} 800 380 0 1 {name=N12 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 740 380 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 780 440 0 0 {name=l51 lab=VSS}
T {keeper, a quarter of the drive} 860 390 0 0 0.2 0.2 {}
C {blare/pfet.sym} 560 220 0 0 {name=N13 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 620 220 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 580 160 0 1 {name=l55 lab=VDD}
T {keeper, a quarter of the drive} 585 240 0 0 0.2 0.2 {}
C {blare/nfet.sym} 560 380 0 0 {name=N14 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 620 380 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 580 440 0 1 {name=l59 lab=VSS}
T {keeper, a quarter of the drive} 585 400 0 0 0.2 0.2 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=IP}
C {ipin.sym} -200 600 0 0 {name=p2 lab=IN}
C {opin.sym} 1000 0 0 0 {name=p3 lab=OP}
C {opin.sym} 1000 600 0 0 {name=p4 lab=ON}
C {ipin.sym} -200 200 0 0 {name=p5 lab=EN}
C {iopin.sym} -200 -240 0 1 {name=p6 lab=VDD}
C {iopin.sym} -200 -200 0 1 {name=p7 lab=VSS}
