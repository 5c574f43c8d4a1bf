v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tdc_arbiter.sch   Edge latches and sign arbiter} -200 -560 0 0 0.4 0.4 {}
N 480 -80 540 -80 {lab=VDD}
N 540 -140 540 -110 {lab=VDD}
N 480 80 540 80 {lab=VSS}
N 480 200 540 200 {lab=VSS}
N 540 230 540 260 {lab=VSS}
N 580 200 620 200 {lab=RSTN}
N 20 -80 80 -80 {lab=VDD}
N 20 -140 20 -110 {lab=VDD}
N -60 -80 -20 -80 {lab=RSTN}
N 20 80 80 80 {lab=VSS}
N 20 200 80 200 {lab=VSS}
N 20 230 20 260 {lab=VSS}
N -60 200 -20 200 {lab=RSTN}
N 300 -80 360 -80 {lab=VDD}
N 300 -140 300 -110 {lab=VDD}
N 300 80 360 80 {lab=VSS}
N 300 110 300 140 {lab=VSS}
N 20 -50 20 0 {lab=AB}
N 20 0 20 50 {lab=AB}
N 20 0 120 0 {lab=AB}
N 120 0 240 0 {lab=AB}
N 240 -80 260 -80 {lab=AB}
N 240 -80 240 -20 {lab=AB}
N 240 -20 240 0 {lab=AB}
N 240 0 240 80 {lab=AB}
N 240 80 260 80 {lab=AB}
N 300 -50 300 20 {lab=A}
N 300 20 300 50 {lab=A}
N 540 -50 540 20 {lab=AB}
N 540 20 540 50 {lab=AB}
N 580 -80 600 -80 {lab=A}
N 600 -80 600 -20 {lab=A}
N 600 -20 600 80 {lab=A}
N 580 80 600 80 {lab=A}
N 300 20 360 20 {lab=A}
N 360 20 480 -20 {lab=A}
N 480 -20 600 -20 {lab=A}
N 480 20 540 20 {lab=AB}
N 480 20 360 -20 {lab=AB}
N 240 -20 360 -20 {lab=AB}
N 540 110 540 140 {lab=KA}
N 540 140 540 170 {lab=KA}
N 20 110 20 140 {lab=XA}
N 20 140 20 170 {lab=XA}
N 600 -320 600 -80 {lab=A}
N -200 80 -20 80 {lab=REF}
N 480 520 540 520 {lab=VDD}
N 540 460 540 490 {lab=VDD}
N 480 680 540 680 {lab=VSS}
N 480 800 540 800 {lab=VSS}
N 540 830 540 860 {lab=VSS}
N 580 800 620 800 {lab=RSTN}
N 20 520 80 520 {lab=VDD}
N 20 460 20 490 {lab=VDD}
N -60 520 -20 520 {lab=RSTN}
N 20 680 80 680 {lab=VSS}
N 20 800 80 800 {lab=VSS}
N 20 830 20 860 {lab=VSS}
N -60 800 -20 800 {lab=EN}
N 300 520 360 520 {lab=VDD}
N 300 460 300 490 {lab=VDD}
N 300 680 360 680 {lab=VSS}
N 300 710 300 740 {lab=VSS}
N 20 550 20 600 {lab=BB}
N 20 600 20 650 {lab=BB}
N 20 600 120 600 {lab=BB}
N 120 600 240 600 {lab=BB}
N 240 520 260 520 {lab=BB}
N 240 520 240 580 {lab=BB}
N 240 580 240 600 {lab=BB}
N 240 600 240 680 {lab=BB}
N 240 680 260 680 {lab=BB}
N 300 550 300 620 {lab=B}
N 300 620 300 650 {lab=B}
N 540 550 540 620 {lab=BB}
N 540 620 540 650 {lab=BB}
N 580 520 600 520 {lab=B}
N 600 520 600 580 {lab=B}
N 600 580 600 680 {lab=B}
N 580 680 600 680 {lab=B}
N 300 620 360 620 {lab=B}
N 360 620 480 580 {lab=B}
N 480 580 600 580 {lab=B}
N 480 620 540 620 {lab=BB}
N 480 620 360 580 {lab=BB}
N 240 580 360 580 {lab=BB}
N 540 710 540 740 {lab=KB}
N 540 740 540 770 {lab=KB}
N 20 710 20 740 {lab=XB}
N 20 740 20 770 {lab=XB}
N 600 440 600 520 {lab=B}
N -200 680 -20 680 {lab=FB}
N 20 1160 80 1160 {lab=VDD}
N 20 1100 20 1130 {lab=VDD}
N 20 1320 80 1320 {lab=VSS}
N 20 1440 80 1440 {lab=VSS}
N -60 1440 -20 1440 {lab=REF}
N 20 1560 80 1560 {lab=VSS}
N 20 1590 20 1620 {lab=VSS}
N -60 1560 -20 1560 {lab=B}
N 600 1040 660 1040 {lab=VDD}
N 660 980 660 1010 {lab=VDD}
N 600 1160 660 1160 {lab=VDD}
N 700 1160 760 1160 {lab=REF}
N 600 1320 660 1320 {lab=VSS}
N 660 1350 660 1380 {lab=VSS}
N 420 1160 480 1160 {lab=VDD}
N 420 1100 420 1130 {lab=VDD}
N 420 1320 480 1320 {lab=VSS}
N 420 1350 420 1380 {lab=VSS}
N 1340 1040 1400 1040 {lab=VDD}
N 1340 980 1340 1010 {lab=VDD}
N 1300 1160 1340 1160 {lab=VDD}
N 1380 1160 1420 1160 {lab=RST}
N 1340 1320 1400 1320 {lab=VSS}
N 1340 1350 1340 1380 {lab=VSS}
N 1480 1320 1540 1320 {lab=VSS}
N 1540 1350 1540 1380 {lab=VSS}
N 1580 1320 1620 1320 {lab=RST}
N -40 1160 -20 1160 {lab=FB}
N -40 1160 -40 1240 {lab=FB}
N -40 1240 -40 1320 {lab=FB}
N -40 1320 -20 1320 {lab=FB}
N -80 1240 -40 1240 {lab=FB}
N 20 1190 20 1240 {lab=ARM}
N 20 1240 20 1290 {lab=ARM}
N 20 1240 120 1240 {lab=ARM}
N 120 1240 360 1240 {lab=ARM}
N 360 1160 380 1160 {lab=ARM}
N 360 1160 360 1220 {lab=ARM}
N 360 1220 360 1240 {lab=ARM}
N 360 1240 360 1320 {lab=ARM}
N 360 1320 380 1320 {lab=ARM}
N 20 1350 20 1380 {lab=Y1}
N 20 1380 20 1410 {lab=Y1}
N 20 1470 20 1500 {lab=Y2}
N 20 1500 20 1530 {lab=Y2}
N 420 1190 420 1260 {lab=ARMB}
N 420 1260 420 1290 {lab=ARMB}
N 660 1190 660 1260 {lab=ARM}
N 660 1260 660 1290 {lab=ARM}
N 660 1070 660 1100 {lab=Y3}
N 660 1100 660 1130 {lab=Y3}
N 700 1040 720 1040 {lab=ARMB}
N 720 1040 720 1220 {lab=ARMB}
N 720 1220 720 1320 {lab=ARMB}
N 700 1320 720 1320 {lab=ARMB}
N 420 1260 480 1260 {lab=ARMB}
N 480 1260 600 1220 {lab=ARMB}
N 600 1220 720 1220 {lab=ARMB}
N 600 1260 660 1260 {lab=ARM}
N 600 1260 480 1220 {lab=ARM}
N 360 1220 480 1220 {lab=ARM}
N 720 1040 1000 1040 {lab=ARMB}
N 1000 1040 1240 1040 {lab=ARMB}
N 1240 1040 1300 1040 {lab=ARMB}
N 1240 1040 1240 1320 {lab=ARMB}
N 1240 1320 1300 1320 {lab=ARMB}
N 1340 1070 1340 1100 {lab=Z}
N 1340 1100 1340 1130 {lab=Z}
N 1340 1190 1340 1240 {lab=EN}
N 1340 1240 1340 1290 {lab=EN}
N 1340 1240 1540 1240 {lab=EN}
N 1540 1240 1540 1290 {lab=EN}
N 1540 1240 1680 1240 {lab=EN}
N 1420 -80 1480 -80 {lab=VDD}
N 1420 -140 1420 -110 {lab=VDD}
N 1420 80 1480 80 {lab=VSS}
N 1360 200 1420 200 {lab=VSS}
N 1420 230 1420 260 {lab=VSS}
N 1600 -80 1660 -80 {lab=VDD}
N 1660 -140 1660 -110 {lab=VDD}
N 2240 -80 2300 -80 {lab=VDD}
N 2300 -140 2300 -110 {lab=VDD}
N 2040 80 2060 80 {lab=VSS}
N 2060 200 2120 200 {lab=VSS}
N 2060 230 2060 260 {lab=VSS}
N 2060 -80 2120 -80 {lab=VDD}
N 2060 -140 2060 -110 {lab=VDD}
N 1880 320 1940 320 {lab=VSS}
N 1940 350 1940 380 {lab=VSS}
N 600 -320 1360 -320 {lab=A}
N 1360 -320 2440 -320 {lab=A}
N 1360 -320 1360 -80 {lab=A}
N 1360 -80 1360 80 {lab=A}
N 1360 -80 1380 -80 {lab=A}
N 1360 80 1380 80 {lab=A}
N 1420 -50 1420 0 {lab=G1}
N 1420 0 1420 50 {lab=G1}
N 1420 0 1540 0 {lab=G1}
N 1540 0 1660 0 {lab=G1}
N 1660 -50 1660 0 {lab=G1}
N 1420 110 1420 140 {lab=X1}
N 1420 140 1420 170 {lab=X1}
N 1700 -80 1720 -80 {lab=SIGN}
N 1720 -80 1720 40 {lab=SIGN}
N 1720 40 1720 200 {lab=SIGN}
N 1460 200 1720 200 {lab=SIGN}
N 2060 -50 2060 0 {lab=SIGN}
N 2060 0 2060 50 {lab=SIGN}
N 2060 0 2300 0 {lab=SIGN}
N 2300 -50 2300 0 {lab=SIGN}
N 2060 110 2060 140 {lab=X2}
N 2060 140 2060 170 {lab=X2}
N 1980 -80 2020 -80 {lab=G1}
N 1980 -80 1980 40 {lab=G1}
N 1980 40 1980 200 {lab=G1}
N 1980 200 1980 320 {lab=G1}
N 1980 200 2020 200 {lab=G1}
N 2340 -80 2360 -80 {lab=B}
N 2360 -80 2360 80 {lab=B}
N 2360 80 2360 440 {lab=B}
N 2100 80 2360 80 {lab=B}
N 600 440 2360 440 {lab=B}
N 2360 440 2440 440 {lab=B}
N 1660 0 1780 0 {lab=G1}
N 1780 0 1920 40 {lab=G1}
N 1920 40 1980 40 {lab=G1}
N 1920 0 2060 0 {lab=SIGN}
N 1920 0 1780 40 {lab=SIGN}
N 1720 40 1780 40 {lab=SIGN}
N 1720 -240 1720 -80 {lab=SIGN}
N 1720 -240 2440 -240 {lab=SIGN}
C {blare/pfet.sym} 560 -80 0 1 {name=N1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 480 -80 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 540 -140 0 0 {name=l2 lab=VDD}
T {weak keeper} 535 -60 0 1 0.2 0.2 {}
C {blare/nfet.sym} 560 80 0 1 {name=N2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 480 80 0 0 {name=l5 lab=VSS}
T {weak keeper} 535 100 0 1 0.2 0.2 {}
C {blare/nfet.sym} 560 200 0 1 {name=N3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 480 200 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} 540 260 0 0 {name=l9 lab=VSS}
T {opens the keeper in reset} 535 220 0 1 0.2 0.2 {}
C {lab_pin.sym} 620 200 0 1 {name=l11 lab=RSTN}
C {blare/pfet.sym} 0 -80 0 0 {name=N4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 80 -80 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 20 -140 0 1 {name=l14 lab=VDD}
T {resets the latch} 25 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} -60 -80 0 0 {name=l16 lab=RSTN}
C {blare/nfet.sym} 0 80 0 0 {name=N5 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 80 80 0 1 {name=l18 lab=VSS}
T {with N6 beats the keeper} 25 100 0 0 0.2 0.2 {}
C {blare/nfet.sym} 0 200 0 0 {name=N6 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 80 200 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 20 260 0 1 {name=l22 lab=VSS}
T {input off in reset, as N14} 25 220 0 0 0.2 0.2 {}
C {lab_pin.sym} -60 200 0 0 {name=l24 lab=RSTN}
C {blare/pfet.sym} 280 -80 0 0 {name=N7 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 360 -80 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 300 -140 0 1 {name=l27 lab=VDD}
T {drives the pulse gates} 305 -60 0 0 0.2 0.2 {}
C {blare/nfet.sym} 280 80 0 0 {name=N8 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 360 80 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 300 140 0 1 {name=l31 lab=VSS}
T {drives the pulse gates} 305 100 0 0 0.2 0.2 {}
C {lab_wire.sym} 120 0 0 0 {name=l33 lab=AB}
C {lab_wire.sym} 540 140 0 0 {name=l34 lab=KA}
C {lab_wire.sym} 20 140 0 0 {name=l35 lab=XA}
C {blare/pfet.sym} 560 520 0 1 {name=N9 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 480 520 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 540 460 0 0 {name=l38 lab=VDD}
T {weak keeper} 535 540 0 1 0.2 0.2 {}
C {blare/nfet.sym} 560 680 0 1 {name=N10 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 480 680 0 0 {name=l41 lab=VSS}
T {weak keeper} 535 700 0 1 0.2 0.2 {}
C {blare/nfet.sym} 560 800 0 1 {name=N11 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 480 800 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 540 860 0 0 {name=l45 lab=VSS}
T {opens the keeper in reset} 535 820 0 1 0.2 0.2 {}
C {lab_pin.sym} 620 800 0 1 {name=l47 lab=RSTN}
C {blare/pfet.sym} 0 520 0 0 {name=N12 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 80 520 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 20 460 0 1 {name=l50 lab=VDD}
T {resets the latch} 25 540 0 0 0.2 0.2 {}
C {lab_pin.sym} -60 520 0 0 {name=l52 lab=RSTN}
C {blare/nfet.sym} 0 680 0 0 {name=N13 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 80 680 0 1 {name=l54 lab=VSS}
T {with N14 beats the keeper} 25 700 0 0 0.2 0.2 {}
C {blare/nfet.sym} 0 800 0 0 {name=N14 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 80 800 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 20 860 0 1 {name=l58 lab=VSS}
T {input off in reset or while FB is stale} 25 820 0 0 0.2 0.2 {}
C {lab_pin.sym} -60 800 0 0 {name=l60 lab=EN}
C {blare/pfet.sym} 280 520 0 0 {name=N15 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 360 520 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 300 460 0 1 {name=l63 lab=VDD}
T {drives the pulse gates} 305 540 0 0 0.2 0.2 {}
C {blare/nfet.sym} 280 680 0 0 {name=N16 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 360 680 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 300 740 0 1 {name=l67 lab=VSS}
T {drives the pulse gates} 305 700 0 0 0.2 0.2 {}
C {lab_wire.sym} 120 600 0 0 {name=l69 lab=BB}
C {lab_wire.sym} 540 740 0 0 {name=l70 lab=KB}
C {lab_wire.sym} 20 740 0 0 {name=l71 lab=XB}
C {blare/pfet.sym} 0 1160 0 0 {name=N17 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 80 1160 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 20 1100 0 1 {name=l74 lab=VDD}
T {arms while FB is low, beats N23} 25 1180 0 0 0.2 0.2 {}
C {blare/nfet.sym} 0 1320 0 0 {name=N18 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 80 1320 0 1 {name=l77 lab=VSS}
T {disarms once FB has set B with REF high} 25 1340 0 0 0.2 0.2 {}
C {blare/nfet.sym} 0 1440 0 0 {name=N19 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 80 1440 0 1 {name=l80 lab=VSS}
T {disarms once FB has set B with REF high} 25 1460 0 0 0.2 0.2 {}
C {lab_pin.sym} -60 1440 0 0 {name=l82 lab=REF}
C {blare/nfet.sym} 0 1560 0 0 {name=N20 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 80 1560 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 20 1620 0 1 {name=l85 lab=VSS}
T {disarms once FB has set B with REF high} 25 1580 0 0 0.2 0.2 {}
C {lab_pin.sym} -60 1560 0 0 {name=l87 lab=B}
C {blare/pfet.sym} 680 1040 0 1 {name=N21 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 600 1040 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 660 980 0 0 {name=l90 lab=VDD}
T {keeper, cut by REF so N18 to N20 need not beat it} 655 1060 0 1 0.2 0.2 {}
C {blare/pfet.sym} 680 1160 0 1 {name=N22 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 600 1160 0 0 {name=l93 lab=VDD}
T {keeper, cut by REF so N18 to N20 need not beat it} 800 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} 760 1160 0 1 {name=l95 lab=REF}
C {blare/nfet.sym} 680 1320 0 1 {name=N23 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 600 1320 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} 660 1380 0 0 {name=l98 lab=VSS}
T {weak keeper} 655 1340 0 1 0.2 0.2 {}
C {blare/pfet.sym} 400 1160 0 0 {name=N24 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 480 1160 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 420 1100 0 1 {name=l102 lab=VDD}
T {keeper inverter} 425 1180 0 0 0.2 0.2 {}
C {blare/nfet.sym} 400 1320 0 0 {name=N25 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 480 1320 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 420 1380 0 1 {name=l106 lab=VSS}
T {keeper inverter} 425 1340 0 0 0.2 0.2 {}
C {blare/pfet.sym} 1320 1040 0 0 {name=N26 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1400 1040 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 1340 980 0 1 {name=l110 lab=VDD}
T {enable, static during a conversion} 1345 1060 0 0 0.2 0.2 {}
C {blare/pfet.sym} 1360 1160 0 1 {name=N27 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1300 1160 0 0 {name=l113 lab=VDD}
T {enable, static during a conversion} 1345 1210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 1160 0 1 {name=l115 lab=RST}
C {blare/nfet.sym} 1320 1320 0 0 {name=N28 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1400 1320 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 1340 1380 0 1 {name=l118 lab=VSS}
T {enable} 1345 1340 0 0 0.2 0.2 {}
C {blare/nfet.sym} 1560 1320 0 1 {name=N29 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1480 1320 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} 1540 1380 0 0 {name=l122 lab=VSS}
T {enable} 1535 1340 0 1 0.2 0.2 {}
C {lab_pin.sym} 1620 1320 0 1 {name=l124 lab=RST}
C {lab_pin.sym} -80 1240 0 0 {name=l125 lab=FB}
C {lab_wire.sym} 120 1240 0 0 {name=l126 lab=ARM}
C {lab_wire.sym} 20 1380 0 0 {name=l127 lab=Y1}
C {lab_wire.sym} 20 1500 0 0 {name=l128 lab=Y2}
C {lab_wire.sym} 660 1100 0 0 {name=l129 lab=Y3}
C {lab_wire.sym} 1000 1040 0 0 {name=l130 lab=ARMB}
C {lab_wire.sym} 1340 1100 0 0 {name=l131 lab=Z}
C {lab_pin.sym} 1680 1240 0 1 {name=l132 lab=EN}
C {blare/pfet.sym} 1400 -80 0 0 {name=N30 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1480 -80 0 1 {name=l134 lab=VDD}
C {lab_pin.sym} 1420 -140 0 1 {name=l135 lab=VDD}
T {equal to N34 for a fair race} 1425 -60 0 0 0.2 0.2 {}
C {blare/nfet.sym} 1400 80 0 0 {name=N31 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1480 80 0 1 {name=l138 lab=VSS}
T {equal to N35 for a fair race} 1425 100 0 0 0.2 0.2 {}
C {blare/nfet.sym} 1440 200 0 1 {name=N32 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1360 200 0 0 {name=l141 lab=VSS}
C {lab_pin.sym} 1420 260 0 0 {name=l142 lab=VSS}
T {equal to N36 for a fair race} 1415 220 0 1 0.2 0.2 {}
C {blare/pfet.sym} 1680 -80 0 1 {name=N33 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1600 -80 0 0 {name=l145 lab=VDD}
C {lab_pin.sym} 1660 -140 0 0 {name=l146 lab=VDD}
T {equal to N37 for a fair race} 1735 -70 0 0 0.2 0.2 {}
C {blare/pfet.sym} 2320 -80 0 1 {name=N34 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2240 -80 0 0 {name=l149 lab=VDD}
C {lab_pin.sym} 2300 -140 0 0 {name=l150 lab=VDD}
T {equal to N30 for a fair race} 2375 -70 0 0 0.2 0.2 {}
C {blare/nfet.sym} 2080 80 0 1 {name=N35 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2040 80 0 0 {name=l153 lab=VSS}
T {equal to N31 for a fair race} 2105 100 0 0 0.2 0.2 {}
C {blare/nfet.sym} 2040 200 0 0 {name=N36 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2120 200 0 1 {name=l156 lab=VSS}
C {lab_pin.sym} 2060 260 0 1 {name=l157 lab=VSS}
T {equal to N32 for a fair race} 2065 220 0 0 0.2 0.2 {}
C {blare/pfet.sym} 2040 -80 0 0 {name=N37 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2120 -80 0 1 {name=l160 lab=VDD}
C {lab_pin.sym} 2060 -140 0 1 {name=l161 lab=VDD}
T {equal to N33 for a fair race} 2065 -60 0 0 0.2 0.2 {}
C {blare/nfet.sym} 1960 320 0 1 {name=N38 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1880 320 0 0 {name=l164 lab=VSS}
C {lab_pin.sym} 1940 380 0 0 {name=l165 lab=VSS}
T {twice the SIGN load, puts the decision on the pulse tip} 2020 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1940 290 0 0 {name=l167 lab=VSS}
C {lab_wire.sym} 1540 0 0 0 {name=l168 lab=G1}
C {lab_wire.sym} 1420 140 0 0 {name=l169 lab=X1}
C {lab_wire.sym} 2060 140 0 0 {name=l170 lab=X2}
C {ipin.sym} -200 80 0 0 {name=p1 lab=REF}
C {ipin.sym} -200 680 0 0 {name=p2 lab=FB}
C {ipin.sym} -200 -400 0 0 {name=p3 lab=RST}
C {ipin.sym} -200 -360 0 0 {name=p4 lab=RSTN}
C {opin.sym} 2440 -320 0 0 {name=p5 lab=A}
C {opin.sym} 2440 440 0 0 {name=p6 lab=B}
C {opin.sym} 2440 -240 0 0 {name=p7 lab=SIGN}
C {iopin.sym} -200 -480 0 1 {name=p8 lab=VDD}
C {iopin.sym} -200 -440 0 1 {name=p9 lab=VSS}
