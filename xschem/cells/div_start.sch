v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {light load on the capture timing node} -60 50 0 0 0.2 0.2 {}
C {blare/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=REF_SAMPLED_B}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=set_b}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {minimum, light load} 260 50 0 0 0.2 0.2 {}
C {blare/pfet.sym} 320 0 0 0 {name=N2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 300 0 0 0 {name=l5 lab=HOLD}
C {lab_pin.sym} 340 -30 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=set_b}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=VDD}
T {light load on the capture timing node} 580 50 0 0 0.2 0.2 {}
C {blare/nfet.sym} 640 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 0 0 0 {name=l9 lab=REF_SAMPLED_B}
C {lab_pin.sym} 660 -30 0 1 {name=l10 lab=set_b}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=set_down}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=VSS}
T {minimum, light load} 900 50 0 0 0.2 0.2 {}
C {blare/nfet.sym} 960 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 940 0 0 0 {name=l13 lab=HOLD}
C {lab_pin.sym} 980 -30 0 1 {name=l14 lab=set_down}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=VSS}
T {hold entry, not timed} 1220 50 0 0 0.2 0.2 {}
C {blare/pfet.sym} 1280 0 0 0 {name=N5 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1260 0 0 0 {name=l17 lab=RSTB}
C {lab_pin.sym} 1300 -30 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 1300 30 0 1 {name=l19 lab=HOLD}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=VDD}
T {hold entry, not timed} -60 270 0 0 0.2 0.2 {}
C {blare/pfet.sym} 0 220 0 0 {name=N6 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -20 220 0 0 {name=l21 lab=set_b}
C {lab_pin.sym} 20 190 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 20 250 0 1 {name=l23 lab=HOLD}
C {lab_pin.sym} 20 220 0 1 {name=l24 lab=VDD}
T {2-high stack, fast release} 260 270 0 0 0.2 0.2 {}
C {blare/nfet.sym} 320 220 0 0 {name=N7 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 300 220 0 0 {name=l25 lab=RSTB}
C {lab_pin.sym} 340 190 0 1 {name=l26 lab=HOLD}
C {lab_pin.sym} 340 250 0 1 {name=l27 lab=hold_down}
C {lab_pin.sym} 340 220 0 1 {name=l28 lab=VSS}
T {2-high stack, fast release} 580 270 0 0 0.2 0.2 {}
C {blare/nfet.sym} 640 220 0 0 {name=N8 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 220 0 0 {name=l29 lab=set_b}
C {lab_pin.sym} 660 190 0 1 {name=l30 lab=hold_down}
C {lab_pin.sym} 660 250 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 660 220 0 1 {name=l32 lab=VSS}
T {drives the X hold stack} 900 270 0 0 0.2 0.2 {}
C {blare/pfet.sym} 960 220 0 0 {name=N9 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 940 220 0 0 {name=l33 lab=HOLD}
C {lab_pin.sym} 980 190 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 980 250 0 1 {name=l35 lab=RUN}
C {lab_pin.sym} 980 220 0 1 {name=l36 lab=VDD}
T {drives the X hold stack} 1220 270 0 0 0.2 0.2 {}
C {blare/nfet.sym} 1280 220 0 0 {name=N10 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1260 220 0 0 {name=l37 lab=HOLD}
C {lab_pin.sym} 1300 190 0 1 {name=l38 lab=RUN}
C {lab_pin.sym} 1300 250 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1300 220 0 1 {name=l40 lab=VSS}
T {light REF load} -60 490 0 0 0.2 0.2 {}
C {blare/pfet.sym} 0 440 0 0 {name=N11 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -20 440 0 0 {name=l41 lab=REF}
C {lab_pin.sym} 20 410 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 20 470 0 1 {name=l43 lab=clear_up}
C {lab_pin.sym} 20 440 0 1 {name=l44 lab=VDD}
T {off in use, isolates the timing node} 260 490 0 0 0.2 0.2 {}
C {blare/pfet.sym} 320 440 0 0 {name=N12 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 300 440 0 0 {name=l45 lab=RSTB}
C {lab_pin.sym} 340 410 0 1 {name=l46 lab=clear_up}
C {lab_pin.sym} 340 470 0 1 {name=l47 lab=REF_SAMPLED_B}
C {lab_pin.sym} 340 440 0 1 {name=l48 lab=VDD}
C {ipin.sym} -500 -200 0 0 {name=p1 lab=RSTB}
C {ipin.sym} -500 -260 0 0 {name=p2 lab=REF}
C {iopin.sym} -500 -320 0 0 {name=p3 lab=REF_SAMPLED_B}
C {opin.sym} -500 -380 0 0 {name=p4 lab=RUN}
C {opin.sym} -500 -440 0 0 {name=p5 lab=HOLD}
C {iopin.sym} -500 -500 0 0 {name=p6 lab=VDD}
C {iopin.sym} -500 -560 0 0 {name=p7 lab=VSS}
