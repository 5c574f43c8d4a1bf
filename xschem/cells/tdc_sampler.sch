v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tdc_sampler.sch   Stage sampler, cleared two stages on} -420 -560 0 0 0.4 0.4 {}
T {twice the keeper, sets on a runt} -70 50 0 0 0.2 0.2 {}
C {blare/nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=XB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=SET}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {four fins, clears on a runt} 230 50 0 0 0.2 0.2 {}
C {blare/pfet.sym} 300 0 0 0 {name=N2 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=XB}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=CLEAR}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VDD}
T {one fin, loses to set and clear} 530 50 0 0 0.2 0.2 {}
C {blare/pfet.sym} 600 0 0 0 {name=N3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=XB}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=Q}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VDD}
T {one fin, source lifted by RST} 830 50 0 0 0.2 0.2 {}
C {blare/nfet.sym} 900 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=XB}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=Q}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=RST}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VSS}
T {two fins for the logic load} 1130 50 0 0 0.2 0.2 {}
C {blare/nfet.sym} 1200 0 0 0 {name=N5 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=Q}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=XB}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=VSS}
T {two fins for the logic load} 1430 50 0 0 0.2 0.2 {}
C {blare/pfet.sym} 1500 0 0 0 {name=N6 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1520 30 0 1 {name=l22 lab=Q}
C {lab_pin.sym} 1480 0 0 0 {name=l23 lab=XB}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=VDD}
C {ipin.sym} -400 -340 0 0 {name=p1 lab=SET}
C {ipin.sym} -400 -300 0 0 {name=p2 lab=CLEAR}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=RST}
C {opin.sym} -250 -220 0 0 {name=p4 lab=Q}
C {iopin.sym} -250 -180 0 0 {name=p5 lab=VDD}
C {iopin.sym} -250 -140 0 0 {name=p6 lab=VSS}
