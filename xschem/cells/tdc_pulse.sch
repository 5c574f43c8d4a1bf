v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tdc_pulse.sch   Offset pulse from first to later edge} -200 -440 0 0 0.4 0.4 {}
N 20 -200 80 -200 {lab=VDD}
N 20 -260 20 -230 {lab=VDD}
N 20 -80 80 -80 {lab=VDD}
N 340 -200 400 -200 {lab=VDD}
N 340 -260 340 -230 {lab=VDD}
N 260 -200 300 -200 {lab=B}
N 340 -80 400 -80 {lab=VDD}
N 260 -80 300 -80 {lab=A}
N 20 80 80 80 {lab=VSS}
N 20 110 20 140 {lab=VSS}
N 340 80 400 80 {lab=VSS}
N 340 110 340 140 {lab=VSS}
N 260 80 300 80 {lab=B}
N -200 0 -80 0 {lab=A}
N -80 -200 -20 -200 {lab=A}
N -80 -200 -80 0 {lab=A}
N -80 0 -80 80 {lab=A}
N -80 80 -20 80 {lab=A}
N -200 -80 -20 -80 {lab=B}
N 20 -170 20 -140 {lab=Y1}
N 20 -140 20 -110 {lab=Y1}
N 340 -170 340 -140 {lab=Y2}
N 340 -140 340 -110 {lab=Y2}
N 20 -50 20 0 {lab=SB}
N 20 0 20 50 {lab=SB}
N 340 -50 340 0 {lab=SB}
N 340 0 340 50 {lab=SB}
N 20 0 180 0 {lab=SB}
N 180 0 340 0 {lab=SB}
N 660 -80 720 -80 {lab=VDD}
N 660 -140 660 -110 {lab=VDD}
N 580 -80 620 -80 {lab=A}
N 980 -80 1040 -80 {lab=VDD}
N 980 -140 980 -110 {lab=VDD}
N 900 -80 940 -80 {lab=B}
N 660 80 720 80 {lab=VSS}
N 580 80 620 80 {lab=A}
N 660 200 720 200 {lab=VSS}
N 660 230 660 260 {lab=VSS}
N 580 200 620 200 {lab=B}
N 980 80 1040 80 {lab=VSS}
N 900 80 940 80 {lab=B}
N 980 200 1040 200 {lab=VSS}
N 980 230 980 260 {lab=VSS}
N 900 200 940 200 {lab=A}
N 660 -50 660 0 {lab=CB}
N 660 0 660 50 {lab=CB}
N 980 -50 980 0 {lab=CB}
N 980 0 980 50 {lab=CB}
N 660 0 820 0 {lab=CB}
N 820 0 980 0 {lab=CB}
N 980 0 1100 0 {lab=CB}
N 660 110 660 140 {lab=Z1}
N 660 140 660 170 {lab=Z1}
N 980 110 980 140 {lab=Z2}
N 980 140 980 170 {lab=Z2}
N 1100 60 1100 90 {lab=VSS}
N 1420 80 1480 80 {lab=VSS}
N 1420 110 1420 140 {lab=VSS}
N 1420 -80 1480 -80 {lab=VDD}
N 1420 -140 1420 -110 {lab=VDD}
N 1360 -80 1380 -80 {lab=D8}
N 1360 -80 1360 0 {lab=D8}
N 1360 0 1360 80 {lab=D8}
N 1360 80 1380 80 {lab=D8}
N 1420 -50 1420 0 {lab=STOP}
N 1420 0 1420 50 {lab=STOP}
N 1660 0 1760 0 {lab=STOP}
N 1820 -200 1880 -200 {lab=VDD}
N 1820 -260 1820 -230 {lab=VDD}
N 1740 -200 1780 -200 {lab=SB}
N 1820 -80 1880 -80 {lab=VDD}
N 2180 80 2240 80 {lab=VSS}
N 2180 110 2180 140 {lab=VSS}
N 2100 80 2140 80 {lab=SB}
N 1820 80 1880 80 {lab=VSS}
N 1820 110 1820 140 {lab=VSS}
N 1760 -80 1780 -80 {lab=STOP}
N 1760 -80 1760 0 {lab=STOP}
N 1760 0 1760 80 {lab=STOP}
N 1760 80 1780 80 {lab=STOP}
N 1820 -170 1820 -140 {lab=Y3}
N 1820 -140 1820 -110 {lab=Y3}
N 1820 -50 1820 0 {lab=PX}
N 1820 0 1820 50 {lab=PX}
N 1820 0 2180 0 {lab=PX}
N 2180 0 2180 50 {lab=PX}
N 2180 0 2300 0 {lab=PX}
N 2300 0 2440 0 {lab=PX}
N 2500 80 2560 80 {lab=VSS}
N 2500 110 2500 140 {lab=VSS}
N 2500 -80 2560 -80 {lab=VDD}
N 2500 -140 2500 -110 {lab=VDD}
N 2780 80 2840 80 {lab=VSS}
N 2780 110 2780 140 {lab=VSS}
N 2780 -80 2840 -80 {lab=VDD}
N 2780 -140 2780 -110 {lab=VDD}
N 2440 -80 2460 -80 {lab=PX}
N 2440 -80 2440 0 {lab=PX}
N 2440 0 2440 80 {lab=PX}
N 2440 80 2460 80 {lab=PX}
N 2500 -50 2500 0 {lab=PB}
N 2500 0 2500 50 {lab=PB}
N 2500 0 2600 0 {lab=PB}
N 2600 0 2720 0 {lab=PB}
N 2720 -80 2740 -80 {lab=PB}
N 2720 -80 2720 0 {lab=PB}
N 2720 0 2720 80 {lab=PB}
N 2720 80 2740 80 {lab=PB}
N 2780 -50 2780 0 {lab=P}
N 2780 0 2780 50 {lab=P}
N 2780 0 3040 0 {lab=P}
C {blare/pfet.sym} 0 -200 0 0 {name=N1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 80 -200 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -260 0 1 {name=l2 lab=VDD}
T {one fin, reset only} 25 -180 0 0 0.2 0.2 {}
C {blare/pfet.sym} 0 -80 0 0 {name=N2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 80 -80 0 1 {name=l5 lab=VDD}
T {one fin, reset only} 25 -60 0 0 0.2 0.2 {}
C {blare/pfet.sym} 320 -200 0 0 {name=N3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 400 -200 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 340 -260 0 1 {name=l9 lab=VDD}
T {one fin, reset only} 345 -180 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 -200 0 0 {name=l11 lab=B}
C {blare/pfet.sym} 320 -80 0 0 {name=N4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 400 -80 0 1 {name=l13 lab=VDD}
T {one fin, reset only} 345 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 -80 0 0 {name=l15 lab=A}
C {blare/nfet.sym} 0 80 0 0 {name=N5 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 80 80 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 20 140 0 1 {name=l18 lab=VSS}
T {wide, short start window near zero error} 25 100 0 0 0.2 0.2 {}
C {blare/nfet.sym} 320 80 0 0 {name=N6 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 400 80 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 340 140 0 1 {name=l22 lab=VSS}
T {wide, short start window near zero error} 345 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 80 0 0 {name=l24 lab=B}
C {lab_wire.sym} 20 -140 0 0 {name=l25 lab=Y1}
C {lab_wire.sym} 340 -140 0 0 {name=l26 lab=Y2}
C {lab_wire.sym} 180 0 0 0 {name=l27 lab=SB}
C {blare/pfet.sym} 640 -80 0 0 {name=N7 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 720 -80 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 660 -140 0 1 {name=l30 lab=VDD}
T {one fin, reset only} 665 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 -80 0 0 {name=l32 lab=A}
C {blare/pfet.sym} 960 -80 0 0 {name=N8 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1040 -80 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 980 -140 0 1 {name=l35 lab=VDD}
T {one fin, reset only} 985 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 -80 0 0 {name=l37 lab=B}
C {blare/nfet.sym} 640 80 0 0 {name=N9 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 720 80 0 1 {name=l39 lab=VSS}
T {wide, short stop window near zero error} 665 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 80 0 0 {name=l41 lab=A}
C {blare/nfet.sym} 640 200 0 0 {name=N10 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 720 200 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 660 260 0 1 {name=l44 lab=VSS}
T {wide, short stop window near zero error} 665 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 200 0 0 {name=l46 lab=B}
C {blare/nfet.sym} 960 80 0 0 {name=N11 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1040 80 0 1 {name=l48 lab=VSS}
T {wide, short stop window near zero error} 985 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 80 0 0 {name=l50 lab=B}
C {blare/nfet.sym} 960 200 0 0 {name=N12 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1040 200 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 980 260 0 1 {name=l53 lab=VSS}
T {wide, short stop window near zero error} 985 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 200 0 0 {name=l55 lab=A}
C {lab_wire.sym} 820 0 0 0 {name=l56 lab=CB}
C {lab_wire.sym} 660 140 0 0 {name=l57 lab=Z1}
C {lab_wire.sym} 980 140 0 0 {name=l58 lab=Z2}
C {blare/cap.sym} 1100 30 0 0 {name=C1 value=\{0.1f*cap_scale\}}
T {wire only, keeps the stop node fast} 1115 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 90 0 1 {name=l61 lab=VSS}
C {blare/nfet.sym} 1400 80 0 0 {name=N13 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1480 80 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1420 140 0 1 {name=l64 lab=VSS}
T {last inverter of the line copy} 1425 100 0 0 0.2 0.2 {}
C {blare/pfet.sym} 1400 -80 0 0 {name=N14 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1480 -80 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 1420 -140 0 1 {name=l68 lab=VDD}
T {last inverter of the line copy} 1425 -60 0 0 0.2 0.2 {}
C {lab_wire.sym} 1660 0 0 0 {name=l70 lab=STOP}
C {blare/pfet.sym} 1800 -200 0 0 {name=N15 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1880 -200 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 1820 -260 0 1 {name=l76 lab=VDD}
T {small, keeps SB fast} 1825 -180 0 0 0.2 0.2 {}
C {lab_pin.sym} 1740 -200 0 0 {name=l78 lab=SB}
C {blare/pfet.sym} 1800 -80 0 0 {name=N16 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1880 -80 0 1 {name=l80 lab=VDD}
T {wide against threshold mismatch on the slow STOP} 1825 -60 0 0 0.2 0.2 {}
C {blare/nfet.sym} 2160 80 0 0 {name=N17 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2240 80 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 2180 140 0 1 {name=l84 lab=VSS}
T {one fin, keeps SB fast} 2185 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 80 0 0 {name=l86 lab=SB}
C {blare/nfet.sym} 1800 80 0 0 {name=N18 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1880 80 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 1820 140 0 1 {name=l89 lab=VSS}
T {wide against threshold mismatch on the slow STOP} 1825 100 0 0 0.2 0.2 {}
C {lab_wire.sym} 1820 -140 0 0 {name=l91 lab=Y3}
C {lab_wire.sym} 2300 0 0 0 {name=l92 lab=PX}
C {blare/nfet.sym} 2480 80 0 0 {name=N19 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2560 80 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 2500 140 0 1 {name=l95 lab=VSS}
T {two fins, light load on PX} 2505 100 0 0 0.2 0.2 {}
C {blare/pfet.sym} 2480 -80 0 0 {name=N20 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2560 -80 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} 2500 -140 0 1 {name=l99 lab=VDD}
T {two fins, light load on PX} 2505 -60 0 0 0.2 0.2 {}
C {blare/nfet.sym} 2760 80 0 0 {name=N21 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 2840 80 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 2780 140 0 1 {name=l103 lab=VSS}
T {six fins for the injection gate} 2785 100 0 0 0.2 0.2 {}
C {blare/pfet.sym} 2760 -80 0 0 {name=N22 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 2840 -80 0 1 {name=l106 lab=VDD}
C {lab_pin.sym} 2780 -140 0 1 {name=l107 lab=VDD}
T {six fins for the injection gate} 2785 -60 0 0 0.2 0.2 {}
C {lab_wire.sym} 2600 0 0 0 {name=l109 lab=PB}
C {ipin.sym} -200 0 0 0 {name=p1 lab=A}
C {ipin.sym} -200 -80 0 0 {name=p2 lab=B}
C {opin.sym} 3040 0 0 0 {name=p3 lab=P}
C {opin.sym} 3040 80 0 0 {name=p6 lab=TRIM}
T {trim units load TRIM, which falls through an nMOS as the step does} 1300 640 0 0 0.2 0.2 {}
C {iopin.sym} -200 -360 0 1 {name=p4 lab=VDD}
C {iopin.sym} -200 -320 0 1 {name=p5 lab=VSS}
N 1420 0 1660 0 {lab=STOP}
C {lab_pin.sym} 1360 0 0 0 {name=l200 lab=D8}
C {blare/pfet.sym} 1100 420 0 0 {name=N30 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1080 420 0 0 {name=l300 lab=CB}
C {lab_pin.sym} 1120 390 0 1 {name=l301 lab=VDD}
C {lab_pin.sym} 1120 450 0 1 {name=l302 lab=D1}
C {lab_pin.sym} 1120 420 0 1 {name=l303 lab=VDD}
T {as a line stage} 1125 440 0 0 0.2 0.2 {}
C {blare/nfet.sym} 1100 560 0 0 {name=N31 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1080 560 0 0 {name=l304 lab=CB}
C {lab_pin.sym} 1120 530 0 1 {name=l305 lab=D1}
C {lab_pin.sym} 1120 590 0 1 {name=l306 lab=VSS}
C {lab_pin.sym} 1120 560 0 1 {name=l307 lab=VSS}
T {as a line stage} 1125 580 0 0 0.2 0.2 {}
C {blare/cap.sym} 1220 490 0 0 {name=C10 value=\{0.84f*cap_scale\}}
C {lab_pin.sym} 1220 460 0 1 {name=l308 lab=D1}
C {lab_pin.sym} 1220 520 0 1 {name=l309 lab=VSS}
C {blare/pfet.sym} 1360 420 0 0 {name=N32 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1340 420 0 0 {name=l310 lab=D1}
C {lab_pin.sym} 1380 390 0 1 {name=l311 lab=VDD}
C {lab_pin.sym} 1380 450 0 1 {name=l312 lab=TRIM}
C {lab_pin.sym} 1380 420 0 1 {name=l313 lab=VDD}
T {as a line stage} 1385 440 0 0 0.2 0.2 {}
C {blare/nfet.sym} 1360 560 0 0 {name=N33 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1340 560 0 0 {name=l314 lab=D1}
C {lab_pin.sym} 1380 530 0 1 {name=l315 lab=TRIM}
C {lab_pin.sym} 1380 590 0 1 {name=l316 lab=VSS}
C {lab_pin.sym} 1380 560 0 1 {name=l317 lab=VSS}
T {as a line stage} 1385 580 0 0 0.2 0.2 {}
C {blare/cap.sym} 1480 490 0 0 {name=C11 value=\{0.84f*cap_scale\}}
C {lab_pin.sym} 1480 460 0 1 {name=l318 lab=TRIM}
C {lab_pin.sym} 1480 520 0 1 {name=l319 lab=VSS}
C {blare/pfet.sym} 1620 420 0 0 {name=N34 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1600 420 0 0 {name=l320 lab=TRIM}
C {lab_pin.sym} 1640 390 0 1 {name=l321 lab=VDD}
C {lab_pin.sym} 1640 450 0 1 {name=l322 lab=D3}
C {lab_pin.sym} 1640 420 0 1 {name=l323 lab=VDD}
C {blare/nfet.sym} 1620 560 0 0 {name=N35 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1600 560 0 0 {name=l324 lab=TRIM}
C {lab_pin.sym} 1640 530 0 1 {name=l325 lab=D3}
C {lab_pin.sym} 1640 590 0 1 {name=l326 lab=VSS}
C {lab_pin.sym} 1640 560 0 1 {name=l327 lab=VSS}
C {blare/cap.sym} 1740 490 0 0 {name=C12 value=\{0.84f*cap_scale\}}
C {lab_pin.sym} 1740 460 0 1 {name=l328 lab=D3}
C {lab_pin.sym} 1740 520 0 1 {name=l329 lab=VSS}
C {blare/pfet.sym} 1880 420 0 0 {name=N36 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1860 420 0 0 {name=l330 lab=D3}
C {lab_pin.sym} 1900 390 0 1 {name=l331 lab=VDD}
C {lab_pin.sym} 1900 450 0 1 {name=l332 lab=D4}
C {lab_pin.sym} 1900 420 0 1 {name=l333 lab=VDD}
C {blare/nfet.sym} 1880 560 0 0 {name=N37 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1860 560 0 0 {name=l334 lab=D3}
C {lab_pin.sym} 1900 530 0 1 {name=l335 lab=D4}
C {lab_pin.sym} 1900 590 0 1 {name=l336 lab=VSS}
C {lab_pin.sym} 1900 560 0 1 {name=l337 lab=VSS}
C {blare/cap.sym} 2000 490 0 0 {name=C13 value=\{0.84f*cap_scale\}}
C {lab_pin.sym} 2000 460 0 1 {name=l338 lab=D4}
C {lab_pin.sym} 2000 520 0 1 {name=l339 lab=VSS}
C {blare/pfet.sym} 2140 420 0 0 {name=N38 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2120 420 0 0 {name=l340 lab=D4}
C {lab_pin.sym} 2160 390 0 1 {name=l341 lab=VDD}
C {lab_pin.sym} 2160 450 0 1 {name=l342 lab=D5}
C {lab_pin.sym} 2160 420 0 1 {name=l343 lab=VDD}
C {blare/nfet.sym} 2140 560 0 0 {name=N39 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2120 560 0 0 {name=l344 lab=D4}
C {lab_pin.sym} 2160 530 0 1 {name=l345 lab=D5}
C {lab_pin.sym} 2160 590 0 1 {name=l346 lab=VSS}
C {lab_pin.sym} 2160 560 0 1 {name=l347 lab=VSS}
C {blare/cap.sym} 2260 490 0 0 {name=C14 value=\{0.84f*cap_scale\}}
C {lab_pin.sym} 2260 460 0 1 {name=l348 lab=D5}
C {lab_pin.sym} 2260 520 0 1 {name=l349 lab=VSS}
C {blare/pfet.sym} 2400 420 0 0 {name=N40 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2380 420 0 0 {name=l350 lab=D5}
C {lab_pin.sym} 2420 390 0 1 {name=l351 lab=VDD}
C {lab_pin.sym} 2420 450 0 1 {name=l352 lab=D6}
C {lab_pin.sym} 2420 420 0 1 {name=l353 lab=VDD}
C {blare/nfet.sym} 2400 560 0 0 {name=N41 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 2380 560 0 0 {name=l354 lab=D5}
C {lab_pin.sym} 2420 530 0 1 {name=l355 lab=D6}
C {lab_pin.sym} 2420 590 0 1 {name=l356 lab=VSS}
C {lab_pin.sym} 2420 560 0 1 {name=l357 lab=VSS}
C {blare/cap.sym} 2520 490 0 0 {name=C15 value=\{0.84f*cap_scale\}}
C {lab_pin.sym} 2520 460 0 1 {name=l358 lab=D6}
C {lab_pin.sym} 2520 520 0 1 {name=l359 lab=VSS}
C {blare/pfet.sym} 2660 420 0 0 {name=N42 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2640 420 0 0 {name=l360 lab=D6}
C {lab_pin.sym} 2680 390 0 1 {name=l361 lab=VDD}
C {lab_pin.sym} 2680 450 0 1 {name=l362 lab=D7}
C {lab_pin.sym} 2680 420 0 1 {name=l363 lab=VDD}
C {blare/nfet.sym} 2660 560 0 0 {name=N43 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2640 560 0 0 {name=l364 lab=D6}
C {lab_pin.sym} 2680 530 0 1 {name=l365 lab=D7}
C {lab_pin.sym} 2680 590 0 1 {name=l366 lab=VSS}
C {lab_pin.sym} 2680 560 0 1 {name=l367 lab=VSS}
C {blare/cap.sym} 2780 490 0 0 {name=C16 value=\{0.84f*cap_scale\}}
C {lab_pin.sym} 2780 460 0 1 {name=l368 lab=D7}
C {lab_pin.sym} 2780 520 0 1 {name=l369 lab=VSS}
C {blare/pfet.sym} 2920 420 0 0 {name=N44 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2900 420 0 0 {name=l370 lab=D7}
C {lab_pin.sym} 2940 390 0 1 {name=l371 lab=VDD}
C {lab_pin.sym} 2940 450 0 1 {name=l372 lab=D8}
C {lab_pin.sym} 2940 420 0 1 {name=l373 lab=VDD}
C {blare/nfet.sym} 2920 560 0 0 {name=N45 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 2900 560 0 0 {name=l374 lab=D7}
C {lab_pin.sym} 2940 530 0 1 {name=l375 lab=D8}
C {lab_pin.sym} 2940 590 0 1 {name=l376 lab=VSS}
C {lab_pin.sym} 2940 560 0 1 {name=l377 lab=VSS}
C {blare/cap.sym} 3040 490 0 0 {name=C17 value=\{0.84f*cap_scale\}}
C {lab_pin.sym} 3040 460 0 1 {name=l378 lab=D8}
C {lab_pin.sym} 3040 520 0 1 {name=l379 lab=VSS}
T {offset delay, a copy of the line so that it tracks the step} 1100 340 0 0 0.25 0.25 {}
