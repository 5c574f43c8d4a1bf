v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DCO load limit} -60 50 0 0 0.2 0.2 {}
C {blare/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=CKP}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=p1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {DCO load limit} 260 50 0 0 0.2 0.2 {}
C {blare/nfet.sym} 320 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 300 0 0 0 {name=l5 lab=CKP}
C {lab_pin.sym} 340 -30 0 1 {name=l6 lab=p1}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=VSS}
T {taper} 580 50 0 0 0.2 0.2 {}
C {blare/pfet.sym} 640 0 0 0 {name=N3 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 620 0 0 0 {name=l9 lab=p1}
C {lab_pin.sym} 660 -30 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=p2}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=VDD}
T {taper} 900 50 0 0 0.2 0.2 {}
C {blare/nfet.sym} 960 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 940 0 0 0 {name=l13 lab=p1}
C {lab_pin.sym} 980 -30 0 1 {name=l14 lab=p2}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=VSS}
T {taper} 1220 50 0 0 0.2 0.2 {}
C {blare/pfet.sym} 1280 0 0 0 {name=N5 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1260 0 0 0 {name=l17 lab=p2}
C {lab_pin.sym} 1300 -30 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 1300 30 0 1 {name=l19 lab=p3}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=VDD}
T {taper} -60 270 0 0 0.2 0.2 {}
C {blare/nfet.sym} 0 220 0 0 {name=N6 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} -20 220 0 0 {name=l21 lab=p2}
C {lab_pin.sym} 20 190 0 1 {name=l22 lab=p3}
C {lab_pin.sym} 20 250 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 220 0 1 {name=l24 lab=VSS}
T {4 flop clocks plus 5 fF} 260 270 0 0 0.2 0.2 {}
C {blare/pfet.sym} 320 220 0 0 {name=N7 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 300 220 0 0 {name=l25 lab=p3}
C {lab_pin.sym} 340 190 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 340 250 0 1 {name=l27 lab=OUTP}
C {lab_pin.sym} 340 220 0 1 {name=l28 lab=VDD}
T {4 flop clocks plus 5 fF} 580 270 0 0 0.2 0.2 {}
C {blare/nfet.sym} 640 220 0 0 {name=N8 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 620 220 0 0 {name=l29 lab=p3}
C {lab_pin.sym} 660 190 0 1 {name=l30 lab=OUTP}
C {lab_pin.sym} 660 250 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 660 220 0 1 {name=l32 lab=VSS}
T {DCO load limit} 900 270 0 0 0.2 0.2 {}
C {blare/pfet.sym} 960 220 0 0 {name=N9 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 940 220 0 0 {name=l33 lab=CKN}
C {lab_pin.sym} 980 190 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 980 250 0 1 {name=l35 lab=n1}
C {lab_pin.sym} 980 220 0 1 {name=l36 lab=VDD}
T {DCO load limit} 1220 270 0 0 0.2 0.2 {}
C {blare/nfet.sym} 1280 220 0 0 {name=N10 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1260 220 0 0 {name=l37 lab=CKN}
C {lab_pin.sym} 1300 190 0 1 {name=l38 lab=n1}
C {lab_pin.sym} 1300 250 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1300 220 0 1 {name=l40 lab=VSS}
T {taper} -60 490 0 0 0.2 0.2 {}
C {blare/pfet.sym} 0 440 0 0 {name=N11 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} -20 440 0 0 {name=l41 lab=n1}
C {lab_pin.sym} 20 410 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 20 470 0 1 {name=l43 lab=n2}
C {lab_pin.sym} 20 440 0 1 {name=l44 lab=VDD}
T {taper} 260 490 0 0 0.2 0.2 {}
C {blare/nfet.sym} 320 440 0 0 {name=N12 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 300 440 0 0 {name=l45 lab=n1}
C {lab_pin.sym} 340 410 0 1 {name=l46 lab=n2}
C {lab_pin.sym} 340 470 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 340 440 0 1 {name=l48 lab=VSS}
T {taper} 580 490 0 0 0.2 0.2 {}
C {blare/pfet.sym} 640 440 0 0 {name=N13 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 620 440 0 0 {name=l49 lab=n2}
C {lab_pin.sym} 660 410 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 660 470 0 1 {name=l51 lab=n3}
C {lab_pin.sym} 660 440 0 1 {name=l52 lab=VDD}
T {taper} 900 490 0 0 0.2 0.2 {}
C {blare/nfet.sym} 960 440 0 0 {name=N14 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 940 440 0 0 {name=l53 lab=n2}
C {lab_pin.sym} 980 410 0 1 {name=l54 lab=n3}
C {lab_pin.sym} 980 470 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 980 440 0 1 {name=l56 lab=VSS}
T {4 flop clocks plus 5 fF} 1220 490 0 0 0.2 0.2 {}
C {blare/pfet.sym} 1280 440 0 0 {name=N15 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1260 440 0 0 {name=l57 lab=n3}
C {lab_pin.sym} 1300 410 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 1300 470 0 1 {name=l59 lab=OUTN}
C {lab_pin.sym} 1300 440 0 1 {name=l60 lab=VDD}
T {4 flop clocks plus 5 fF} -60 710 0 0 0.2 0.2 {}
C {blare/nfet.sym} 0 660 0 0 {name=N16 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} -20 660 0 0 {name=l61 lab=n3}
C {lab_pin.sym} 20 630 0 1 {name=l62 lab=OUTN}
C {lab_pin.sym} 20 690 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 20 660 0 1 {name=l64 lab=VSS}
T {weak, aligns crossings} 260 710 0 0 0.2 0.2 {}
C {blare/pfet.sym} 320 660 0 0 {name=N17 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 300 660 0 0 {name=l65 lab=p2}
C {lab_pin.sym} 340 630 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 340 690 0 1 {name=l67 lab=n2}
C {lab_pin.sym} 340 660 0 1 {name=l68 lab=VDD}
T {weak, aligns crossings} 580 710 0 0 0.2 0.2 {}
C {blare/nfet.sym} 640 660 0 0 {name=N18 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 660 0 0 {name=l69 lab=p2}
C {lab_pin.sym} 660 630 0 1 {name=l70 lab=n2}
C {lab_pin.sym} 660 690 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 660 660 0 1 {name=l72 lab=VSS}
T {weak, aligns crossings} 900 710 0 0 0.2 0.2 {}
C {blare/pfet.sym} 960 660 0 0 {name=N19 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 940 660 0 0 {name=l73 lab=n2}
C {lab_pin.sym} 980 630 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 980 690 0 1 {name=l75 lab=p2}
C {lab_pin.sym} 980 660 0 1 {name=l76 lab=VDD}
T {weak, aligns crossings} 1220 710 0 0 0.2 0.2 {}
C {blare/nfet.sym} 1280 660 0 0 {name=N20 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1260 660 0 0 {name=l77 lab=n2}
C {lab_pin.sym} 1300 630 0 1 {name=l78 lab=p2}
C {lab_pin.sym} 1300 690 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1300 660 0 1 {name=l80 lab=VSS}
C {ipin.sym} -500 -200 0 0 {name=p1 lab=CKP}
C {ipin.sym} -500 -260 0 0 {name=p2 lab=CKN}
C {opin.sym} -500 -320 0 0 {name=p3 lab=OUTP}
C {opin.sym} -500 -380 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -500 -440 0 0 {name=p5 lab=VDD}
C {iopin.sym} -500 -500 0 0 {name=p6 lab=VSS}
