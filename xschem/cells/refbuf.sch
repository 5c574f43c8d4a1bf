v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {light load behind 100 ohm} -60 50 0 0 0.2 0.2 {}
C {blare/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=REF_IN}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ref_in_b}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {light load behind 100 ohm} 260 50 0 0 0.2 0.2 {}
C {blare/nfet.sym} 320 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 300 0 0 0 {name=l5 lab=REF_IN}
C {lab_pin.sym} 340 -30 0 1 {name=l6 lab=ref_in_b}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=VSS}
T {drives TDC and divider REF} 580 50 0 0 0.2 0.2 {}
C {blare/pfet.sym} 640 0 0 0 {name=N3 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 620 0 0 0 {name=l9 lab=ref_in_b}
C {lab_pin.sym} 660 -30 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=REF}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=VDD}
T {drives TDC and divider REF} 900 50 0 0 0.2 0.2 {}
C {blare/nfet.sym} 960 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 940 0 0 0 {name=l13 lab=ref_in_b}
C {lab_pin.sym} 980 -30 0 1 {name=l14 lab=REF}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=VSS}
T {drives reset and logic clock} 1220 50 0 0 0.2 0.2 {}
C {blare/pfet.sym} 1280 0 0 0 {name=N5 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1260 0 0 0 {name=l17 lab=REF_IN}
C {lab_pin.sym} 1300 -30 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 1300 30 0 1 {name=l19 lab=REFB}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=VDD}
T {drives reset and logic clock} -60 270 0 0 0.2 0.2 {}
C {blare/nfet.sym} 0 220 0 0 {name=N6 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} -20 220 0 0 {name=l21 lab=REF_IN}
C {lab_pin.sym} 20 190 0 1 {name=l22 lab=REFB}
C {lab_pin.sym} 20 250 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 220 0 1 {name=l24 lab=VSS}
C {ipin.sym} -500 -200 0 0 {name=p1 lab=REF_IN}
C {opin.sym} -500 -260 0 0 {name=p2 lab=REF}
C {opin.sym} -500 -320 0 0 {name=p3 lab=REFB}
C {iopin.sym} -500 -380 0 0 {name=p4 lab=VDD}
C {iopin.sym} -500 -440 0 0 {name=p5 lab=VSS}
