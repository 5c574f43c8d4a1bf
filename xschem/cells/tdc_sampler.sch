v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tdc_sampler.sch   Stage sampler, cleared two stages on} -420 -560 0 0 0.4 0.4 {}
C {blare/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=QB}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=CLEAR}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {clears on a runt, beats N2} 150 -8 0 0 0.2 0.2 {}
C {blare/nfet.sym} 0 100 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=QB}
C {lab_pin.sym} 20 130 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} -20 100 0 0 {name=l7 lab=SET}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=VSS}
T {twice the keeper, sets on a runt} 150 92 0 0 0.2 0.2 {}
C {blare/pfet.sym} 420 0 0 0 {name=N3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 440 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 440 30 0 1 {name=l10 lab=QB}
C {lab_pin.sym} 400 0 0 0 {name=l11 lab=END}
C {lab_pin.sym} 440 0 0 1 {name=l12 lab=VDD}
T {clears sampler 0 once sampler 2 holds} 570 -8 0 0 0.2 0.2 {}
C {blare/pfet.sym} 840 0 0 0 {name=N4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 860 30 0 1 {name=l14 lab=QB}
C {lab_pin.sym} 820 0 0 0 {name=l15 lab=QI}
C {lab_pin.sym} 860 0 0 1 {name=l16 lab=VDD}
T {loses to set and clear} 990 -8 0 0 0.2 0.2 {}
C {blare/nfet.sym} 840 100 0 0 {name=N5 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 860 70 0 1 {name=l17 lab=QB}
C {lab_pin.sym} 860 130 0 1 {name=l18 lab=K}
C {lab_pin.sym} 820 100 0 0 {name=l19 lab=QI}
C {lab_pin.sym} 860 100 0 1 {name=l20 lab=VSS}
T {with N6 one fin, loses to clear} 990 92 0 0 0.2 0.2 {}
C {blare/nfet.sym} 840 200 0 0 {name=N6 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 860 170 0 1 {name=l21 lab=K}
C {lab_pin.sym} 860 230 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l23 lab=RSTN}
C {lab_pin.sym} 860 200 0 1 {name=l24 lab=VSS}
T {opens the keeper in reset} 990 192 0 0 0.2 0.2 {}
C {blare/pfet.sym} 1260 0 0 0 {name=N7 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1280 -30 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1280 30 0 1 {name=l26 lab=QB}
C {lab_pin.sym} 1240 0 0 0 {name=l27 lab=RSTN}
C {lab_pin.sym} 1280 0 0 1 {name=l28 lab=VDD}
T {resets the latch} 1410 -8 0 0 0.2 0.2 {}
C {blare/pfet.sym} 1680 0 0 0 {name=N8 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1700 -30 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1700 30 0 1 {name=l30 lab=QI}
C {lab_pin.sym} 1660 0 0 0 {name=l31 lab=QB}
C {lab_pin.sym} 1700 0 0 1 {name=l32 lab=VDD}
T {keeper gates only, so the lap counter on Q0} 1830 -8 0 0 0.2 0.2 {}
C {blare/nfet.sym} 1680 100 0 0 {name=N9 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1700 70 0 1 {name=l33 lab=QI}
C {lab_pin.sym} 1700 130 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 1660 100 0 0 {name=l35 lab=QB}
C {lab_pin.sym} 1700 100 0 1 {name=l36 lab=VSS}
T {does not slow the latch on a runt} 1830 92 0 0 0.2 0.2 {}
C {blare/pfet.sym} 2100 0 0 0 {name=N10 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2120 -30 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 2120 30 0 1 {name=l38 lab=Q}
C {lab_pin.sym} 2080 0 0 0 {name=l39 lab=QB}
C {lab_pin.sym} 2120 0 0 1 {name=l40 lab=VDD}
T {two fins for the logic load} 2250 -8 0 0 0.2 0.2 {}
C {blare/nfet.sym} 2100 100 0 0 {name=N11 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2120 70 0 1 {name=l41 lab=Q}
C {lab_pin.sym} 2120 130 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 2080 100 0 0 {name=l43 lab=QB}
C {lab_pin.sym} 2120 100 0 1 {name=l44 lab=VSS}
T {two fins for the logic load} 2250 92 0 0 0.2 0.2 {}
C {ipin.sym} -400 -460 0 0 {name=p1 lab=SET}
C {ipin.sym} -400 -420 0 0 {name=p2 lab=CLEAR}
C {ipin.sym} -400 -380 0 0 {name=p3 lab=END}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=RSTN}
C {opin.sym} -400 -300 0 0 {name=p5 lab=Q}
C {opin.sym} -400 -260 0 0 {name=p6 lab=QB}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p8 lab=VSS}
