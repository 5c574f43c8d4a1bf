v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tdc_reset.sch   RST and RSTN pulse from the logic clock} -420 -560 0 0 0.4 0.4 {}
C {blare/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=STARTB}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=CKR}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {recharges C1 ahead of C2, so no pulse on the fall} 150 -8 0 0 0.2 0.2 {}
C {blare/res.sym} 0 100 0 0 {name=R1 value=\{5k*res_scale\}}
C {lab_pin.sym} 0 70 0 1 {name=l5 lab=STARTB}
C {lab_pin.sym} 0 130 0 1 {name=l6 lab=E1}
T {start delay with C1, hold for the logic} 150 92 0 0 0.2 0.2 {}
C {blare/nfet.sym} 0 200 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 170 0 1 {name=l7 lab=E1}
C {lab_pin.sym} 20 230 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} -20 200 0 0 {name=l9 lab=CKR}
C {lab_pin.sym} 20 200 0 1 {name=l10 lab=VSS}
T {discharges C1 through R1} 150 192 0 0 0.2 0.2 {}
C {blare/cap.sym} 0 300 0 0 {name=C1 value=\{5f*cap_scale\}}
C {lab_pin.sym} 0 270 0 1 {name=l11 lab=STARTB}
C {lab_pin.sym} 0 330 0 1 {name=l12 lab=VSS}
T {start delay with R1} 150 292 0 0 0.2 0.2 {}
C {blare/pfet.sym} 420 0 0 0 {name=N3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 440 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 440 30 0 1 {name=l14 lab=SLOW}
C {lab_pin.sym} 400 0 0 0 {name=l15 lab=CKR}
C {lab_pin.sym} 440 0 0 1 {name=l16 lab=VDD}
T {recharges C2 in 0.42 ns at slow} 570 -8 0 0 0.2 0.2 {}
C {blare/res.sym} 420 100 0 0 {name=R2 value=\{13k*res_scale\}}
C {lab_pin.sym} 420 70 0 1 {name=l17 lab=SLOW}
C {lab_pin.sym} 420 130 0 1 {name=l18 lab=E2}
T {width with C2, 230 ps at slow} 570 92 0 0 0.2 0.2 {}
C {blare/nfet.sym} 420 200 0 0 {name=N4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 440 170 0 1 {name=l19 lab=E2}
C {lab_pin.sym} 440 230 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 400 200 0 0 {name=l21 lab=CKR}
C {lab_pin.sym} 440 200 0 1 {name=l22 lab=VSS}
T {discharges C2 through R2} 570 192 0 0 0.2 0.2 {}
C {blare/cap.sym} 420 300 0 0 {name=C2 value=\{15f*cap_scale\}}
C {lab_pin.sym} 420 270 0 1 {name=l23 lab=SLOW}
C {lab_pin.sym} 420 330 0 1 {name=l24 lab=VSS}
T {pulse width with R2} 570 292 0 0 0.2 0.2 {}
C {blare/pfet.sym} 840 0 0 0 {name=N5 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 -30 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 860 30 0 1 {name=l26 lab=STOP}
C {lab_pin.sym} 820 0 0 0 {name=l27 lab=SLOW}
C {lab_pin.sym} 860 0 0 1 {name=l28 lab=VDD}
T {squares the slow ramp} 990 -8 0 0 0.2 0.2 {}
C {blare/nfet.sym} 840 100 0 0 {name=N6 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 70 0 1 {name=l29 lab=STOP}
C {lab_pin.sym} 860 130 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 820 100 0 0 {name=l31 lab=SLOW}
C {lab_pin.sym} 860 100 0 1 {name=l32 lab=VSS}
T {squares the slow ramp} 990 92 0 0 0.2 0.2 {}
C {blare/pfet.sym} 1260 0 0 0 {name=N7 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1280 -30 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1280 30 0 1 {name=l34 lab=Y}
C {lab_pin.sym} 1240 0 0 0 {name=l35 lab=STARTB}
C {lab_pin.sym} 1280 0 0 1 {name=l36 lab=VDD}
T {series pull-up} 1410 -8 0 0 0.2 0.2 {}
C {blare/pfet.sym} 1260 100 0 0 {name=N8 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1280 70 0 1 {name=l37 lab=Y}
C {lab_pin.sym} 1280 130 0 1 {name=l38 lab=PULSE}
C {lab_pin.sym} 1240 100 0 0 {name=l39 lab=STOP}
C {lab_pin.sym} 1280 100 0 1 {name=l40 lab=VDD}
T {series pull-up} 1410 92 0 0 0.2 0.2 {}
C {blare/nfet.sym} 1260 200 0 0 {name=N9 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1280 170 0 1 {name=l41 lab=PULSE}
C {lab_pin.sym} 1280 230 0 1 {name=l42 lab=Z}
C {lab_pin.sym} 1240 200 0 0 {name=l43 lab=HOLDN}
C {lab_pin.sym} 1280 200 0 1 {name=l44 lab=VSS}
T {hold forces the pulse} 1410 192 0 0 0.2 0.2 {}
C {blare/nfet.sym} 1260 300 0 0 {name=N10 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1280 270 0 1 {name=l45 lab=Z}
C {lab_pin.sym} 1280 330 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 1240 300 0 0 {name=l47 lab=STARTB}
C {lab_pin.sym} 1280 300 0 1 {name=l48 lab=VSS}
T {ends the pulse} 1410 292 0 0 0.2 0.2 {}
C {blare/pfet.sym} 1680 0 0 0 {name=N11 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1700 -30 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1700 30 0 1 {name=l50 lab=PULSE}
C {lab_pin.sym} 1660 0 0 0 {name=l51 lab=HOLDN}
C {lab_pin.sym} 1700 0 0 1 {name=l52 lab=VDD}
T {hold forces the pulse} 1830 -8 0 0 0.2 0.2 {}
C {blare/nfet.sym} 1680 100 0 0 {name=N12 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1700 70 0 1 {name=l53 lab=Z}
C {lab_pin.sym} 1700 130 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 1660 100 0 0 {name=l55 lab=STOP}
C {lab_pin.sym} 1700 100 0 1 {name=l56 lab=VSS}
T {ends the pulse} 1830 92 0 0 0.2 0.2 {}
C {blare/pfet.sym} 2100 0 0 0 {name=N13 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2120 -30 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 2120 30 0 1 {name=l58 lab=PULSEB}
C {lab_pin.sym} 2080 0 0 0 {name=l59 lab=PULSE}
C {lab_pin.sym} 2120 0 0 1 {name=l60 lab=VDD}
T {taper, fanout 3} 2250 -8 0 0 0.2 0.2 {}
C {blare/nfet.sym} 2100 100 0 0 {name=N14 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2120 70 0 1 {name=l61 lab=PULSEB}
C {lab_pin.sym} 2120 130 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 2080 100 0 0 {name=l63 lab=PULSE}
C {lab_pin.sym} 2120 100 0 1 {name=l64 lab=VSS}
T {taper, fanout 3} 2250 92 0 0 0.2 0.2 {}
C {blare/pfet.sym} 2520 0 0 0 {name=N15 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 2540 -30 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 2540 30 0 1 {name=l66 lab=RST}
C {lab_pin.sym} 2500 0 0 0 {name=l67 lab=PULSEB}
C {lab_pin.sym} 2540 0 0 1 {name=l68 lab=VDD}
T {RST gates and the RSTN driver} 2670 -8 0 0 0.2 0.2 {}
C {blare/nfet.sym} 2520 100 0 0 {name=N16 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 2540 70 0 1 {name=l69 lab=RST}
C {lab_pin.sym} 2540 130 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 2500 100 0 0 {name=l71 lab=PULSEB}
C {lab_pin.sym} 2540 100 0 1 {name=l72 lab=VSS}
T {RST gates and the RSTN driver} 2670 92 0 0 0.2 0.2 {}
C {blare/pfet.sym} 2940 0 0 0 {name=N17 model=pmos_lvt l=20n nfin=24}
C {lab_pin.sym} 2960 -30 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 2960 30 0 1 {name=l74 lab=RSTN}
C {lab_pin.sym} 2920 0 0 0 {name=l75 lab=RST}
C {lab_pin.sym} 2960 0 0 1 {name=l76 lab=VDD}
T {RSTN gates, about 100 fins} 3090 -8 0 0 0.2 0.2 {}
C {blare/nfet.sym} 2940 100 0 0 {name=N18 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 2960 70 0 1 {name=l77 lab=RSTN}
C {lab_pin.sym} 2960 130 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 2920 100 0 0 {name=l79 lab=RST}
C {lab_pin.sym} 2960 100 0 1 {name=l80 lab=VSS}
T {RSTN gates, about 100 fins} 3090 92 0 0 0.2 0.2 {}
C {ipin.sym} -400 -460 0 0 {name=p1 lab=CKR}
C {ipin.sym} -400 -420 0 0 {name=p2 lab=HOLDN}
C {opin.sym} -400 -380 0 0 {name=p3 lab=RST}
C {opin.sym} -400 -340 0 0 {name=p4 lab=RSTN}
C {iopin.sym} -400 -300 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -260 0 0 {name=p6 lab=VSS}
