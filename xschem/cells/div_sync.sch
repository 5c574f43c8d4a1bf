v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {light REF load} -60 50 0 0 0.2 0.2 {}
C {blare/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=REF}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=s_up1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {minimum, light load} 260 50 0 0 0.2 0.2 {}
C {blare/pfet.sym} 320 0 0 0 {name=N2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 300 0 0 0 {name=l5 lab=CKB}
C {lab_pin.sym} 340 -30 0 1 {name=l6 lab=s_up1}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=s_stage1}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=VDD}
T {light REF load} 580 50 0 0 0.2 0.2 {}
C {blare/nfet.sym} 640 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 0 0 0 {name=l9 lab=REF}
C {lab_pin.sym} 660 -30 0 1 {name=l10 lab=s_stage1}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=VSS}
T {precharge only} 900 50 0 0 0.2 0.2 {}
C {blare/pfet.sym} 960 0 0 0 {name=N4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 940 0 0 0 {name=l13 lab=CKB}
C {lab_pin.sym} 980 -30 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=s_stage2}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=VDD}
T {fast evaluate, short metastability} 1220 50 0 0 0.2 0.2 {}
C {blare/nfet.sym} 1280 0 0 0 {name=N5 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1260 0 0 0 {name=l17 lab=s_stage1}
C {lab_pin.sym} 1300 -30 0 1 {name=l18 lab=s_stage2}
C {lab_pin.sym} 1300 30 0 1 {name=l19 lab=s_down2}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=VSS}
T {fast evaluate, short metastability} -60 270 0 0 0.2 0.2 {}
C {blare/nfet.sym} 0 220 0 0 {name=N6 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 220 0 0 {name=l21 lab=CKB}
C {lab_pin.sym} 20 190 0 1 {name=l22 lab=s_down2}
C {lab_pin.sym} 20 250 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 220 0 1 {name=l24 lab=VSS}
T {minimum, light load} 260 270 0 0 0.2 0.2 {}
C {blare/pfet.sym} 320 220 0 0 {name=N7 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 300 220 0 0 {name=l25 lab=s_stage2}
C {lab_pin.sym} 340 190 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 340 250 0 1 {name=l27 lab=REF_SAMPLED_B}
C {lab_pin.sym} 340 220 0 1 {name=l28 lab=VDD}
T {minimum, light load} 580 270 0 0 0.2 0.2 {}
C {blare/nfet.sym} 640 220 0 0 {name=N8 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 220 0 0 {name=l29 lab=CKB}
C {lab_pin.sym} 660 190 0 1 {name=l30 lab=REF_SAMPLED_B}
C {lab_pin.sym} 660 250 0 1 {name=l31 lab=s_down3}
C {lab_pin.sym} 660 220 0 1 {name=l32 lab=VSS}
T {minimum, light load} 900 270 0 0 0.2 0.2 {}
C {blare/nfet.sym} 960 220 0 0 {name=N9 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 940 220 0 0 {name=l33 lab=s_stage2}
C {lab_pin.sym} 980 190 0 1 {name=l34 lab=s_down3}
C {lab_pin.sym} 980 250 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 980 220 0 1 {name=l36 lab=VSS}
T {closes ten latch gates fast} 1220 270 0 0 0.2 0.2 {}
C {blare/pfet.sym} 1280 220 0 0 {name=N10 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1260 220 0 0 {name=l37 lab=REF}
C {lab_pin.sym} 1300 190 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 1300 250 0 1 {name=l39 lab=ENB}
C {lab_pin.sym} 1300 220 0 1 {name=l40 lab=VDD}
T {closes ten latch gates fast} -60 490 0 0 0.2 0.2 {}
C {blare/pfet.sym} 0 440 0 0 {name=N11 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 440 0 0 {name=l41 lab=REF_SAMPLED_B}
C {lab_pin.sym} 20 410 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 20 470 0 1 {name=l43 lab=ENB}
C {lab_pin.sym} 20 440 0 1 {name=l44 lab=VDD}
T {2-high stack} 260 490 0 0 0.2 0.2 {}
C {blare/nfet.sym} 320 440 0 0 {name=N12 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 300 440 0 0 {name=l45 lab=REF}
C {lab_pin.sym} 340 410 0 1 {name=l46 lab=ENB}
C {lab_pin.sym} 340 470 0 1 {name=l47 lab=e_down}
C {lab_pin.sym} 340 440 0 1 {name=l48 lab=VSS}
T {2-high stack} 580 490 0 0 0.2 0.2 {}
C {blare/nfet.sym} 640 440 0 0 {name=N13 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 620 440 0 0 {name=l49 lab=REF_SAMPLED_B}
C {lab_pin.sym} 660 410 0 1 {name=l50 lab=e_down}
C {lab_pin.sym} 660 470 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 660 440 0 1 {name=l52 lab=VSS}
T {drives ten latch gates} 900 490 0 0 0.2 0.2 {}
C {blare/pfet.sym} 960 440 0 0 {name=N14 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 940 440 0 0 {name=l53 lab=ENB}
C {lab_pin.sym} 980 410 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 980 470 0 1 {name=l55 lab=EN}
C {lab_pin.sym} 980 440 0 1 {name=l56 lab=VDD}
T {drives ten latch gates} 1220 490 0 0 0.2 0.2 {}
C {blare/nfet.sym} 1280 440 0 0 {name=N15 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1260 440 0 0 {name=l57 lab=ENB}
C {lab_pin.sym} 1300 410 0 1 {name=l58 lab=EN}
C {lab_pin.sym} 1300 470 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1300 440 0 1 {name=l60 lab=VSS}
T {holds capture open till the counter settles} -60 710 0 0 0.2 0.2 {}
C {blare/cap.sym} 0 660 0 0 {name=C1 value=\{0.8f*cap_scale\}}
C {lab_pin.sym} 0 630 0 1 {name=l61 lab=REF_SAMPLED_B}
C {lab_pin.sym} 0 690 0 1 {name=l62 lab=VSS}
T {own driver keeps the PH enable load} 260 710 0 0 0.2 0.2 {}
C {blare/pfet.sym} 320 660 0 0 {name=N16 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 300 660 0 0 {name=l63 lab=ENB}
C {lab_pin.sym} 340 630 0 1 {name=l64 lab=VDD}
C {lab_pin.sym} 340 690 0 1 {name=l65 lab=EN_WRAP}
C {lab_pin.sym} 340 660 0 1 {name=l66 lab=VDD}
T {own driver keeps the PH enable load} 580 710 0 0 0.2 0.2 {}
C {blare/nfet.sym} 640 660 0 0 {name=N17 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 660 0 0 {name=l67 lab=ENB}
C {lab_pin.sym} 660 630 0 1 {name=l68 lab=EN_WRAP}
C {lab_pin.sym} 660 690 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 660 660 0 1 {name=l70 lab=VSS}
T {drives four wrap latch gates} 900 710 0 0 0.2 0.2 {}
C {blare/pfet.sym} 960 660 0 0 {name=N18 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 940 660 0 0 {name=l71 lab=EN_WRAP}
C {lab_pin.sym} 980 630 0 1 {name=l72 lab=VDD}
C {lab_pin.sym} 980 690 0 1 {name=l73 lab=ENB_WRAP}
C {lab_pin.sym} 980 660 0 1 {name=l74 lab=VDD}
T {drives four wrap latch gates} 1220 710 0 0 0.2 0.2 {}
C {blare/nfet.sym} 1280 660 0 0 {name=N19 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1260 660 0 0 {name=l75 lab=EN_WRAP}
C {lab_pin.sym} 1300 630 0 1 {name=l76 lab=ENB_WRAP}
C {lab_pin.sym} 1300 690 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 1300 660 0 1 {name=l78 lab=VSS}
C {ipin.sym} -500 -200 0 0 {name=p1 lab=REF}
C {ipin.sym} -500 -260 0 0 {name=p2 lab=CKB}
C {opin.sym} -500 -320 0 0 {name=p3 lab=EN}
C {opin.sym} -500 -380 0 0 {name=p4 lab=ENB}
C {opin.sym} -500 -440 0 0 {name=p5 lab=EN_WRAP}
C {opin.sym} -500 -500 0 0 {name=p6 lab=ENB_WRAP}
C {opin.sym} -500 -560 0 0 {name=p7 lab=REF_SAMPLED_B}
C {iopin.sym} -500 -620 0 0 {name=p8 lab=VDD}
C {iopin.sym} -500 -680 0 0 {name=p9 lab=VSS}
