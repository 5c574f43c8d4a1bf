v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tdc_reset.sch   RST and RSTN pulse from the logic clock} -200 -440 0 0 0.4 0.4 {}
N 20 -80 80 -80 {lab=VDD}
N 20 -140 20 -110 {lab=VDD}
N 20 110 80 110 {lab=VSS}
N 20 140 20 170 {lab=VSS}
N 280 40 280 70 {lab=VSS}
N 20 -50 20 -20 {lab=STARTB}
N 20 -20 20 0 {lab=STARTB}
N 20 -20 160 -20 {lab=STARTB}
N 160 -20 280 -20 {lab=STARTB}
N 280 -20 700 -20 {lab=STARTB}
N 20 60 20 70 {lab=E1}
N 20 70 20 80 {lab=E1}
N 20 280 80 280 {lab=VDD}
N 20 220 20 250 {lab=VDD}
N 20 470 80 470 {lab=VSS}
N 20 500 20 530 {lab=VSS}
N 280 400 280 430 {lab=VSS}
N 20 310 20 340 {lab=SLOW}
N 20 340 20 360 {lab=SLOW}
N 20 340 160 340 {lab=SLOW}
N 160 340 280 340 {lab=SLOW}
N 280 340 440 340 {lab=SLOW}
N 20 420 20 430 {lab=E2}
N 20 430 20 440 {lab=E2}
N -40 -80 -20 -80 {lab=CKR}
N -40 -80 -40 110 {lab=CKR}
N -40 110 -40 180 {lab=CKR}
N -40 180 -40 280 {lab=CKR}
N -40 280 -40 470 {lab=CKR}
N -40 470 -20 470 {lab=CKR}
N -40 110 -20 110 {lab=CKR}
N -40 280 -20 280 {lab=CKR}
N -200 180 -40 180 {lab=CKR}
N 500 260 560 260 {lab=VDD}
N 500 200 500 230 {lab=VDD}
N 500 420 560 420 {lab=VSS}
N 500 450 500 480 {lab=VSS}
N 440 260 460 260 {lab=SLOW}
N 440 260 440 340 {lab=SLOW}
N 440 340 440 420 {lab=SLOW}
N 440 420 460 420 {lab=SLOW}
N 500 290 500 340 {lab=STOP}
N 500 340 500 390 {lab=STOP}
N 500 340 600 340 {lab=STOP}
N 600 -80 600 200 {lab=STOP}
N 600 200 600 340 {lab=STOP}
N 600 -80 780 -80 {lab=STOP}
N 820 -200 880 -200 {lab=VDD}
N 820 -260 820 -230 {lab=VDD}
N 820 -80 880 -80 {lab=VDD}
N 820 80 880 80 {lab=VSS}
N 660 80 780 80 {lab=HOLDN}
N 820 200 880 200 {lab=VSS}
N 820 230 820 260 {lab=VSS}
N 1140 -80 1200 -80 {lab=VDD}
N 1140 -140 1140 -110 {lab=VDD}
N 1060 -80 1100 -80 {lab=HOLDN}
N 1140 200 1200 200 {lab=VSS}
N 1140 230 1140 260 {lab=VSS}
N 1060 200 1100 200 {lab=STOP}
N 700 -200 780 -200 {lab=STARTB}
N 700 -200 700 -20 {lab=STARTB}
N 700 -20 700 200 {lab=STARTB}
N 700 200 780 200 {lab=STARTB}
N 820 -170 820 -140 {lab=Y}
N 820 -140 820 -110 {lab=Y}
N 820 -50 820 0 {lab=PULSE}
N 820 0 820 50 {lab=PULSE}
N 820 0 1140 0 {lab=PULSE}
N 1140 -50 1140 0 {lab=PULSE}
N 820 110 820 140 {lab=Z}
N 820 140 820 170 {lab=Z}
N 820 140 980 140 {lab=Z}
N 980 140 1140 140 {lab=Z}
N 1140 140 1140 170 {lab=Z}
N 1140 0 1250 0 {lab=PULSE}
N 1250 0 1360 0 {lab=PULSE}
N 1420 -80 1480 -80 {lab=VDD}
N 1420 -140 1420 -110 {lab=VDD}
N 1420 80 1480 80 {lab=VSS}
N 1420 110 1420 140 {lab=VSS}
N 1700 -80 1760 -80 {lab=VDD}
N 1700 -140 1700 -110 {lab=VDD}
N 1700 80 1760 80 {lab=VSS}
N 1700 110 1700 140 {lab=VSS}
N 1980 -80 2040 -80 {lab=VDD}
N 1980 -140 1980 -110 {lab=VDD}
N 1980 80 2040 80 {lab=VSS}
N 1980 110 1980 140 {lab=VSS}
N 1360 -80 1380 -80 {lab=PULSE}
N 1360 -80 1360 0 {lab=PULSE}
N 1360 0 1360 80 {lab=PULSE}
N 1360 80 1380 80 {lab=PULSE}
N 1420 -50 1420 0 {lab=PULSEB}
N 1420 0 1420 50 {lab=PULSEB}
N 1640 -80 1660 -80 {lab=PULSEB}
N 1640 -80 1640 0 {lab=PULSEB}
N 1640 0 1640 80 {lab=PULSEB}
N 1640 80 1660 80 {lab=PULSEB}
N 1700 -50 1700 0 {lab=RST}
N 1700 0 1700 50 {lab=RST}
N 1920 -80 1940 -80 {lab=RST}
N 1920 -80 1920 0 {lab=RST}
N 1920 0 1920 80 {lab=RST}
N 1920 80 1940 80 {lab=RST}
N 1980 -50 1980 0 {lab=RSTN}
N 1980 0 1980 50 {lab=RSTN}
N 1420 0 1540 0 {lab=PULSEB}
N 1540 0 1640 0 {lab=PULSEB}
N 1700 0 1890 0 {lab=RST}
N 1890 0 1920 0 {lab=RST}
N 1890 -240 1890 0 {lab=RST}
N 1890 -240 2200 -240 {lab=RST}
N 1980 0 2200 0 {lab=RSTN}
C {blare/pfet.sym} 0 -80 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 80 -80 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -140 0 1 {name=l2 lab=VDD}
T {recharges C1 ahead of C2, so no pulse on the fall} 25 -60 0 0 0.2 0.2 {}
C {blare/res.sym} 20 30 0 0 {name=R1 value=\{5k*res_scale\}}
T {start delay with C1, hold for the logic} 35 35 0 0 0.2 0.2 {}
C {blare/nfet.sym} 0 110 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 80 110 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 170 0 1 {name=l8 lab=VSS}
T {discharges C1 through R1} 25 130 0 0 0.2 0.2 {}
C {blare/cap.sym} 280 10 0 0 {name=C1 value=\{5f*cap_scale\}}
T {start delay with R1} 295 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 70 0 1 {name=l12 lab=VSS}
C {lab_wire.sym} 160 -20 0 0 {name=l13 lab=STARTB}
C {lab_wire.sym} 20 70 0 0 {name=l14 lab=E1}
C {blare/pfet.sym} 0 280 0 0 {name=N3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 80 280 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 20 220 0 1 {name=l17 lab=VDD}
T {recharges C2 in 0.42 ns at slow} 25 300 0 0 0.2 0.2 {}
C {blare/res.sym} 20 390 0 0 {name=R2 value=\{13k*res_scale\}}
T {width with C2, 230 ps at slow} 35 395 0 0 0.2 0.2 {}
C {blare/nfet.sym} 0 470 0 0 {name=N4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 80 470 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 20 530 0 1 {name=l23 lab=VSS}
T {discharges C2 through R2} 25 490 0 0 0.2 0.2 {}
C {blare/cap.sym} 280 370 0 0 {name=C2 value=\{15f*cap_scale\}}
T {pulse width with R2} 295 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 430 0 1 {name=l27 lab=VSS}
C {lab_wire.sym} 160 340 0 0 {name=l28 lab=SLOW}
C {lab_wire.sym} 20 430 0 0 {name=l29 lab=E2}
C {blare/pfet.sym} 480 260 0 0 {name=N5 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 560 260 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 500 200 0 1 {name=l32 lab=VDD}
T {squares the slow ramp} 505 280 0 0 0.2 0.2 {}
C {blare/nfet.sym} 480 420 0 0 {name=N6 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 560 420 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 500 480 0 1 {name=l36 lab=VSS}
T {squares the slow ramp} 505 440 0 0 0.2 0.2 {}
C {lab_wire.sym} 600 200 0 0 {name=l38 lab=STOP}
C {blare/pfet.sym} 800 -200 0 0 {name=N7 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 880 -200 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 820 -260 0 1 {name=l41 lab=VDD}
T {series pull-up} 825 -180 0 0 0.2 0.2 {}
C {blare/pfet.sym} 800 -80 0 0 {name=N8 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 880 -80 0 1 {name=l44 lab=VDD}
T {series pull-up} 825 -60 0 0 0.2 0.2 {}
C {blare/nfet.sym} 800 80 0 0 {name=N9 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 880 80 0 1 {name=l47 lab=VSS}
T {hold forces the pulse} 825 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 80 0 0 {name=l49 lab=HOLDN}
C {blare/nfet.sym} 800 200 0 0 {name=N10 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 880 200 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 820 260 0 1 {name=l52 lab=VSS}
T {ends the pulse} 825 220 0 0 0.2 0.2 {}
C {blare/pfet.sym} 1120 -80 0 0 {name=N11 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1200 -80 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1140 -140 0 1 {name=l56 lab=VDD}
T {hold forces the pulse} 1145 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 -80 0 0 {name=l58 lab=HOLDN}
C {blare/nfet.sym} 1120 200 0 0 {name=N12 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1200 200 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 1140 260 0 1 {name=l61 lab=VSS}
T {ends the pulse} 1145 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 200 0 0 {name=l63 lab=STOP}
C {lab_wire.sym} 820 -140 0 0 {name=l64 lab=Y}
C {lab_wire.sym} 980 140 0 0 {name=l65 lab=Z}
C {lab_wire.sym} 1250 0 0 0 {name=l66 lab=PULSE}
C {blare/pfet.sym} 1400 -80 0 0 {name=N13 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1480 -80 0 1 {name=l68 lab=VDD}
C {lab_pin.sym} 1420 -140 0 1 {name=l69 lab=VDD}
T {taper, fanout 3} 1425 -60 0 0 0.2 0.2 {}
C {blare/nfet.sym} 1400 80 0 0 {name=N14 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1480 80 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 1420 140 0 1 {name=l73 lab=VSS}
T {taper, fanout 3} 1425 100 0 0 0.2 0.2 {}
C {blare/pfet.sym} 1680 -80 0 0 {name=N15 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1760 -80 0 1 {name=l76 lab=VDD}
C {lab_pin.sym} 1700 -140 0 1 {name=l77 lab=VDD}
T {RST gates and the RSTN driver} 1705 -60 0 0 0.2 0.2 {}
C {blare/nfet.sym} 1680 80 0 0 {name=N16 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1760 80 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 1700 140 0 1 {name=l81 lab=VSS}
T {RST gates and the RSTN driver} 1705 100 0 0 0.2 0.2 {}
C {blare/pfet.sym} 1960 -80 0 0 {name=N17 model=pmos_lvt l=20n nfin=24}
C {lab_pin.sym} 2040 -80 0 1 {name=l84 lab=VDD}
C {lab_pin.sym} 1980 -140 0 1 {name=l85 lab=VDD}
T {RSTN gates, about 100 fins} 1985 -60 0 0 0.2 0.2 {}
C {blare/nfet.sym} 1960 80 0 0 {name=N18 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 2040 80 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 1980 140 0 1 {name=l89 lab=VSS}
T {RSTN gates, about 100 fins} 1985 100 0 0 0.2 0.2 {}
C {lab_wire.sym} 1540 0 0 0 {name=l91 lab=PULSEB}
C {ipin.sym} -200 180 0 0 {name=p1 lab=CKR}
C {ipin.sym} -200 -280 0 0 {name=p2 lab=HOLDN}
C {opin.sym} 2200 -240 0 0 {name=p3 lab=RST}
C {opin.sym} 2200 0 0 0 {name=p4 lab=RSTN}
C {iopin.sym} -200 -360 0 1 {name=p5 lab=VDD}
C {iopin.sym} -200 -320 0 1 {name=p6 lab=VSS}
