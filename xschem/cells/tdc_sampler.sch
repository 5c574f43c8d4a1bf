v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tdc_sampler.sch   Stage sampler, cleared two stages on} -120 -440 0 0 0.4 0.4 {}
N -120 -80 -20 -80 {lab=CLEAR}
N -120 80 -20 80 {lab=SET}
N -120 -200 260 -200 {lab=END}
N 260 -200 260 -80 {lab=END}
N -120 -240 540 -240 {lab=RSTN}
N 540 -240 540 -80 {lab=RSTN}
N 20 -140 20 -110 {lab=VDD}
N 300 -140 300 -110 {lab=VDD}
N 580 -140 580 -110 {lab=VDD}
N 20 110 20 140 {lab=VSS}
N 20 -50 20 0 {lab=QB}
N 20 0 20 50 {lab=QB}
N 300 -50 300 0 {lab=QB}
N 580 -50 580 0 {lab=QB}
N 20 0 300 0 {lab=QB}
N 300 0 580 0 {lab=QB}
N 580 0 700 0 {lab=QB}
N 700 0 800 0 {lab=QB}
N 700 -280 700 0 {lab=QB}
N 700 -280 1300 -280 {lab=QB}
N 800 -80 820 -80 {lab=QB}
N 800 80 820 80 {lab=QB}
N 800 -80 800 0 {lab=QB}
N 800 0 800 80 {lab=QB}
N 860 -140 860 -110 {lab=VDD}
N 860 110 860 140 {lab=VSS}
N 860 -50 860 0 {lab=Q}
N 860 0 860 50 {lab=Q}
N 860 0 1300 0 {lab=Q}
N 700 0 700 420 {lab=QB}
N 700 420 800 420 {lab=QB}
N 800 360 820 360 {lab=QB}
N 800 520 820 520 {lab=QB}
N 800 360 800 420 {lab=QB}
N 800 420 800 520 {lab=QB}
N 860 300 860 330 {lab=VDD}
N 860 550 860 580 {lab=VSS}
N 860 390 860 460 {lab=QI}
N 860 460 860 490 {lab=QI}
N 860 460 890 460 {lab=QI}
N 890 460 920 460 {lab=QI}
N 920 460 1040 420 {lab=QI}
N 1040 420 1160 420 {lab=QI}
N 1140 360 1160 360 {lab=QI}
N 1140 520 1160 520 {lab=QI}
N 1160 360 1160 420 {lab=QI}
N 1160 420 1160 520 {lab=QI}
N 1100 300 1100 330 {lab=VDD}
N 1100 390 1100 460 {lab=QB}
N 1100 460 1100 490 {lab=QB}
N 1100 460 1040 460 {lab=QB}
N 1040 460 920 420 {lab=QB}
N 920 420 800 420 {lab=QB}
N 1100 550 1100 580 {lab=K}
N 1100 580 1100 610 {lab=K}
N 1100 670 1100 700 {lab=VSS}
N 1140 640 1180 640 {lab=RSTN}
N 20 -80 80 -80 {lab=VDD}
N 20 80 80 80 {lab=VSS}
N 300 -80 360 -80 {lab=VDD}
N 1040 360 1100 360 {lab=VDD}
N 1040 520 1100 520 {lab=VSS}
N 1040 640 1100 640 {lab=VSS}
N 580 -80 640 -80 {lab=VDD}
N 860 360 920 360 {lab=VDD}
N 860 520 920 520 {lab=VSS}
N 860 -80 920 -80 {lab=VDD}
N 860 80 920 80 {lab=VSS}
C {blare/pfet.sym} 0 -80 0 0 {name=N1 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 80 -80 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -140 0 1 {name=l2 lab=VDD}
T {clears on a runt, beats N2} 25 -60 0 0 0.2 0.2 {}
C {blare/nfet.sym} 0 80 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 80 80 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 140 0 1 {name=l4 lab=VSS}
T {twice the keeper, sets on a runt} 25 100 0 0 0.2 0.2 {}
C {blare/pfet.sym} 280 -80 0 0 {name=N3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 360 -80 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 300 -140 0 1 {name=l6 lab=VDD}
T {clears sampler 0 once sampler 2 holds} 305 -60 0 0 0.2 0.2 {}
C {blare/pfet.sym} 1120 360 0 1 {name=N4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1040 360 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 1100 300 0 0 {name=l8 lab=VDD}
T {loses to set and clear} 1190 340 0 0 0.2 0.2 {}
C {blare/nfet.sym} 1120 520 0 1 {name=N5 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1040 520 0 0 {name=l9 lab=VSS}
T {with N6 one fin, loses to clear} 1190 500 0 0 0.2 0.2 {}
C {lab_wire.sym} 1100 580 0 0 {name=l10 lab=K}
C {lab_wire.sym} 890 460 0 0 {name=l24 lab=QI}
C {blare/nfet.sym} 1120 640 0 1 {name=N6 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1040 640 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 1100 700 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 1180 640 0 1 {name=l13 lab=RSTN}
T {opens the keeper in reset} 1190 660 0 0 0.2 0.2 {}
C {blare/pfet.sym} 560 -80 0 0 {name=N7 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 640 -80 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 580 -140 0 1 {name=l15 lab=VDD}
T {resets the latch} 585 -60 0 0 0.2 0.2 {}
C {blare/pfet.sym} 840 360 0 0 {name=N8 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 920 360 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 860 300 0 1 {name=l17 lab=VDD}
T {keeper gates only, so the lap counter on Q0} 760 255 0 0 0.2 0.2 {}
C {blare/nfet.sym} 840 520 0 0 {name=N9 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 920 520 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 860 580 0 1 {name=l19 lab=VSS}
T {does not slow the latch on a runt} 760 610 0 0 0.2 0.2 {}
C {blare/pfet.sym} 840 -80 0 0 {name=N10 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 -80 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 860 -140 0 1 {name=l21 lab=VDD}
T {two fins for the logic load} 865 -60 0 0 0.2 0.2 {}
C {blare/nfet.sym} 840 80 0 0 {name=N11 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 80 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 860 140 0 1 {name=l23 lab=VSS}
T {two fins for the logic load} 865 100 0 0 0.2 0.2 {}
C {ipin.sym} -120 80 0 0 {name=p1 lab=SET}
C {ipin.sym} -120 -80 0 0 {name=p2 lab=CLEAR}
C {ipin.sym} -120 -200 0 0 {name=p3 lab=END}
C {ipin.sym} -120 -240 0 0 {name=p4 lab=RSTN}
C {opin.sym} 1300 0 0 0 {name=p5 lab=Q}
C {opin.sym} 1300 -280 0 0 {name=p6 lab=QB}
C {iopin.sym} -120 -360 0 1 {name=p7 lab=VDD}
C {iopin.sym} -120 -320 0 1 {name=p8 lab=VSS}
