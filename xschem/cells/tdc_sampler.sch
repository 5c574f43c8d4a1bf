v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tdc_sampler.sch   One-shot clock from a line node, rearmed when it is low} -420 -560 0 0 0.4 0.4 {}
T {fires near the line's own threshold} -70 50 0 0 0.2 0.2 {}
C {blare/nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=SENSE}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=STACK}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=LINE}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {open until the sampler has fired} 230 50 0 0 0.2 0.2 {}
C {blare/nfet.sym} 300 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=STACK}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=ARM}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
T {keeper, off once CK rises, so SENSE regenerates} 530 50 0 0 0.2 0.2 {}
C {blare/pfet.sym} 600 0 0 0 {name=N3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=SENSE}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=CK}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VDD}
T {restores SENSE once disarmed} 830 50 0 0 0.2 0.2 {}
C {blare/pfet.sym} 900 0 0 0 {name=N4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 920 30 0 1 {name=l14 lab=SENSE}
C {lab_pin.sym} 880 0 0 0 {name=l15 lab=ARM}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VDD}
T {drives the four clock gates of the flop} 1130 50 0 0 0.2 0.2 {}
C {blare/pfet.sym} 1200 0 0 0 {name=N5 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1220 30 0 1 {name=l18 lab=CK}
C {lab_pin.sym} 1180 0 0 0 {name=l19 lab=SENSE}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=VDD}
T {two fins} 1430 50 0 0 0.2 0.2 {}
C {blare/nfet.sym} 1500 0 0 0 {name=N6 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=CK}
C {lab_pin.sym} 1520 30 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 1480 0 0 0 {name=l23 lab=SENSE}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=VSS}
T {one fin, with C1 sets the clock width} -70 310 0 0 0.2 0.2 {}
C {blare/nfet.sym} 0 260 0 0 {name=N7 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=ARM}
C {lab_pin.sym} 20 290 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} -20 260 0 0 {name=l27 lab=CK}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=VSS}
T {rearms once the line node is low} 230 310 0 0 0.2 0.2 {}
C {blare/pfet.sym} 300 260 0 0 {name=N8 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 230 0 1 {name=l29 lab=ARMUP}
C {lab_pin.sym} 320 290 0 1 {name=l30 lab=ARM}
C {lab_pin.sym} 280 260 0 0 {name=l31 lab=LINE}
C {lab_pin.sym} 320 260 0 1 {name=l32 lab=VDD}
T {no rearm while CK is high} 530 310 0 0 0.2 0.2 {}
C {blare/pfet.sym} 600 260 0 0 {name=N9 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 230 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 620 290 0 1 {name=l34 lab=ARMUP}
C {lab_pin.sym} 580 260 0 0 {name=l35 lab=CK}
C {lab_pin.sym} 620 260 0 1 {name=l36 lab=VDD}
T {about 20 ps of clock at fast} 830 310 0 0 0.2 0.2 {}
C {blare/cap.sym} 900 260 0 0 {name=C1 value=\{0.5f*cap_scale\}}
C {lab_pin.sym} 900 230 0 1 {name=l37 lab=ARM}
C {lab_pin.sym} 900 290 0 1 {name=l38 lab=VSS}
T {line level for DONE, on every stage} 1130 310 0 0 0.2 0.2 {}
C {blare/pfet.sym} 1200 260 0 0 {name=N10 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 230 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 1220 290 0 1 {name=l40 lab=LEVEL}
C {lab_pin.sym} 1180 260 0 0 {name=l41 lab=LINE}
C {lab_pin.sym} 1220 260 0 1 {name=l42 lab=VDD}
T {line level for DONE, on every stage} 1430 310 0 0 0.2 0.2 {}
C {blare/nfet.sym} 1500 260 0 0 {name=N11 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 230 0 1 {name=l43 lab=LEVEL}
C {lab_pin.sym} 1520 290 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 1480 260 0 0 {name=l45 lab=LINE}
C {lab_pin.sym} 1520 260 0 1 {name=l46 lab=VSS}
C {ipin.sym} -400 -380 0 0 {name=p1 lab=LINE}
C {opin.sym} -250 -340 0 0 {name=p2 lab=CK}
C {opin.sym} -250 -300 0 0 {name=p3 lab=LEVEL}
C {iopin.sym} -250 -260 0 0 {name=p4 lab=VDD}
C {iopin.sym} -250 -220 0 0 {name=p5 lab=VSS}
