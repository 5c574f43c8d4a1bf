v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {unit 0.408 fF, one mean step} -70 50 0 0 0.2 0.2 {}
C {blare/cap.sym} 0 0 0 0 {name=C1 value=\{0.408f*cap_scale\}}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=P}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=A0}
T {unit 0.408 fF, one mean step} 250 50 0 0 0.2 0.2 {}
C {blare/cap.sym} 320 0 0 0 {name=C2 value=\{0.408f*cap_scale\}}
C {lab_pin.sym} 320 -30 0 1 {name=l3 lab=N}
C {lab_pin.sym} 320 30 0 1 {name=l4 lab=B0}
T {one fin a unit, on resistance under a tenth of the period} 570 50 0 0 0.2 0.2 {}
C {blare/pfet.sym} 640 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 660 -30 0 1 {name=l5 lab=A0}
C {lab_pin.sym} 620 0 0 0 {name=l6 lab=M0}
C {lab_pin.sym} 660 30 0 1 {name=l7 lab=B0}
C {lab_pin.sym} 660 0 0 1 {name=l8 lab=VDD}
T {unit bias, settles the inner node within 1 ns} 890 50 0 0 0.2 0.2 {}
C {blare/res.sym} 960 0 0 0 {name=R1 value=\{2000k*res_scale\}}
C {lab_pin.sym} 960 -30 0 1 {name=l9 lab=A0}
C {lab_pin.sym} 960 30 0 1 {name=l10 lab=VMID}
T {unit bias, settles the inner node within 1 ns} 1210 50 0 0 0.2 0.2 {}
C {blare/res.sym} 1280 0 0 0 {name=R2 value=\{2000k*res_scale\}}
C {lab_pin.sym} 1280 -30 0 1 {name=l11 lab=B0}
C {lab_pin.sym} 1280 30 0 1 {name=l12 lab=VMID}
T {bit 1, 2 units of 0.408 fF} 1530 50 0 0 0.2 0.2 {}
C {blare/cap.sym} 1600 0 0 0 {name=C3 value="\{0.408f*cap_scale\} m=2"}
C {lab_pin.sym} 1600 -30 0 1 {name=l13 lab=P}
C {lab_pin.sym} 1600 30 0 1 {name=l14 lab=A1}
T {bit 1, 2 units of 0.408 fF} -70 270 0 0 0.2 0.2 {}
C {blare/cap.sym} 0 220 0 0 {name=C4 value="\{0.408f*cap_scale\} m=2"}
C {lab_pin.sym} 0 190 0 1 {name=l15 lab=N}
C {lab_pin.sym} 0 250 0 1 {name=l16 lab=B1}
T {one fin a unit, on resistance under a tenth of the period} 250 270 0 0 0.2 0.2 {}
C {blare/pfet.sym} 320 220 0 0 {name=N2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 190 0 1 {name=l17 lab=A1}
C {lab_pin.sym} 300 220 0 0 {name=l18 lab=M1}
C {lab_pin.sym} 340 250 0 1 {name=l19 lab=B1}
C {lab_pin.sym} 340 220 0 1 {name=l20 lab=VDD}
T {unit bias, settles the inner node within 1 ns} 570 270 0 0 0.2 0.2 {}
C {blare/res.sym} 640 220 0 0 {name=R3 value="\{2000k*res_scale\} m=2"}
C {lab_pin.sym} 640 190 0 1 {name=l21 lab=A1}
C {lab_pin.sym} 640 250 0 1 {name=l22 lab=VMID}
T {unit bias, settles the inner node within 1 ns} 890 270 0 0 0.2 0.2 {}
C {blare/res.sym} 960 220 0 0 {name=R4 value="\{2000k*res_scale\} m=2"}
C {lab_pin.sym} 960 190 0 1 {name=l23 lab=B1}
C {lab_pin.sym} 960 250 0 1 {name=l24 lab=VMID}
T {bit 2, 4 units of 0.408 fF} 1210 270 0 0 0.2 0.2 {}
C {blare/cap.sym} 1280 220 0 0 {name=C5 value="\{0.408f*cap_scale\} m=4"}
C {lab_pin.sym} 1280 190 0 1 {name=l25 lab=P}
C {lab_pin.sym} 1280 250 0 1 {name=l26 lab=A2}
T {bit 2, 4 units of 0.408 fF} 1530 270 0 0 0.2 0.2 {}
C {blare/cap.sym} 1600 220 0 0 {name=C6 value="\{0.408f*cap_scale\} m=4"}
C {lab_pin.sym} 1600 190 0 1 {name=l27 lab=N}
C {lab_pin.sym} 1600 250 0 1 {name=l28 lab=B2}
T {one fin a unit, on resistance under a tenth of the period} -70 490 0 0 0.2 0.2 {}
C {blare/pfet.sym} 0 440 0 0 {name=N3 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 410 0 1 {name=l29 lab=A2}
C {lab_pin.sym} -20 440 0 0 {name=l30 lab=M2}
C {lab_pin.sym} 20 470 0 1 {name=l31 lab=B2}
C {lab_pin.sym} 20 440 0 1 {name=l32 lab=VDD}
T {unit bias, settles the inner node within 1 ns} 250 490 0 0 0.2 0.2 {}
C {blare/res.sym} 320 440 0 0 {name=R5 value="\{2000k*res_scale\} m=4"}
C {lab_pin.sym} 320 410 0 1 {name=l33 lab=A2}
C {lab_pin.sym} 320 470 0 1 {name=l34 lab=VMID}
T {unit bias, settles the inner node within 1 ns} 570 490 0 0 0.2 0.2 {}
C {blare/res.sym} 640 440 0 0 {name=R6 value="\{2000k*res_scale\} m=4"}
C {lab_pin.sym} 640 410 0 1 {name=l35 lab=B2}
C {lab_pin.sym} 640 470 0 1 {name=l36 lab=VMID}
T {bit 3, 8 units of 0.408 fF} 890 490 0 0 0.2 0.2 {}
C {blare/cap.sym} 960 440 0 0 {name=C7 value="\{0.408f*cap_scale\} m=8"}
C {lab_pin.sym} 960 410 0 1 {name=l37 lab=P}
C {lab_pin.sym} 960 470 0 1 {name=l38 lab=A3}
T {bit 3, 8 units of 0.408 fF} 1210 490 0 0 0.2 0.2 {}
C {blare/cap.sym} 1280 440 0 0 {name=C8 value="\{0.408f*cap_scale\} m=8"}
C {lab_pin.sym} 1280 410 0 1 {name=l39 lab=N}
C {lab_pin.sym} 1280 470 0 1 {name=l40 lab=B3}
T {one fin a unit, on resistance under a tenth of the period} 1530 490 0 0 0.2 0.2 {}
C {blare/pfet.sym} 1600 440 0 0 {name=N4 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1620 410 0 1 {name=l41 lab=A3}
C {lab_pin.sym} 1580 440 0 0 {name=l42 lab=M3}
C {lab_pin.sym} 1620 470 0 1 {name=l43 lab=B3}
C {lab_pin.sym} 1620 440 0 1 {name=l44 lab=VDD}
T {unit bias, settles the inner node within 1 ns} -70 710 0 0 0.2 0.2 {}
C {blare/res.sym} 0 660 0 0 {name=R7 value="\{2000k*res_scale\} m=8"}
C {lab_pin.sym} 0 630 0 1 {name=l45 lab=A3}
C {lab_pin.sym} 0 690 0 1 {name=l46 lab=VMID}
T {unit bias, settles the inner node within 1 ns} 250 710 0 0 0.2 0.2 {}
C {blare/res.sym} 320 660 0 0 {name=R8 value="\{2000k*res_scale\} m=8"}
C {lab_pin.sym} 320 630 0 1 {name=l47 lab=B3}
C {lab_pin.sym} 320 690 0 1 {name=l48 lab=VMID}
T {bit 4, 16 units of 0.408 fF} 570 710 0 0 0.2 0.2 {}
C {blare/cap.sym} 640 660 0 0 {name=C9 value="\{0.408f*cap_scale\} m=16"}
C {lab_pin.sym} 640 630 0 1 {name=l49 lab=P}
C {lab_pin.sym} 640 690 0 1 {name=l50 lab=A4}
T {bit 4, 16 units of 0.408 fF} 890 710 0 0 0.2 0.2 {}
C {blare/cap.sym} 960 660 0 0 {name=C10 value="\{0.408f*cap_scale\} m=16"}
C {lab_pin.sym} 960 630 0 1 {name=l51 lab=N}
C {lab_pin.sym} 960 690 0 1 {name=l52 lab=B4}
T {one fin a unit, on resistance under a tenth of the period} 1210 710 0 0 0.2 0.2 {}
C {blare/pfet.sym} 1280 660 0 0 {name=N5 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1300 630 0 1 {name=l53 lab=A4}
C {lab_pin.sym} 1260 660 0 0 {name=l54 lab=M4}
C {lab_pin.sym} 1300 690 0 1 {name=l55 lab=B4}
C {lab_pin.sym} 1300 660 0 1 {name=l56 lab=VDD}
T {unit bias, settles the inner node within 1 ns} 1530 710 0 0 0.2 0.2 {}
C {blare/res.sym} 1600 660 0 0 {name=R9 value="\{2000k*res_scale\} m=16"}
C {lab_pin.sym} 1600 630 0 1 {name=l57 lab=A4}
C {lab_pin.sym} 1600 690 0 1 {name=l58 lab=VMID}
T {unit bias, settles the inner node within 1 ns} -70 930 0 0 0.2 0.2 {}
C {blare/res.sym} 0 880 0 0 {name=R10 value="\{2000k*res_scale\} m=16"}
C {lab_pin.sym} 0 850 0 1 {name=l59 lab=B4}
C {lab_pin.sym} 0 910 0 1 {name=l60 lab=VMID}
T {bit 5, 32 units of 0.408 fF} 250 930 0 0 0.2 0.2 {}
C {blare/cap.sym} 320 880 0 0 {name=C11 value="\{0.408f*cap_scale\} m=32"}
C {lab_pin.sym} 320 850 0 1 {name=l61 lab=P}
C {lab_pin.sym} 320 910 0 1 {name=l62 lab=A5}
T {bit 5, 32 units of 0.408 fF} 570 930 0 0 0.2 0.2 {}
C {blare/cap.sym} 640 880 0 0 {name=C12 value="\{0.408f*cap_scale\} m=32"}
C {lab_pin.sym} 640 850 0 1 {name=l63 lab=N}
C {lab_pin.sym} 640 910 0 1 {name=l64 lab=B5}
T {one fin a unit, on resistance under a tenth of the period} 890 930 0 0 0.2 0.2 {}
C {blare/pfet.sym} 960 880 0 0 {name=N6 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 980 850 0 1 {name=l65 lab=A5}
C {lab_pin.sym} 940 880 0 0 {name=l66 lab=M5}
C {lab_pin.sym} 980 910 0 1 {name=l67 lab=B5}
C {lab_pin.sym} 980 880 0 1 {name=l68 lab=VDD}
T {unit bias, settles the inner node within 1 ns} 1210 930 0 0 0.2 0.2 {}
C {blare/res.sym} 1280 880 0 0 {name=R11 value="\{2000k*res_scale\} m=32"}
C {lab_pin.sym} 1280 850 0 1 {name=l69 lab=A5}
C {lab_pin.sym} 1280 910 0 1 {name=l70 lab=VMID}
T {unit bias, settles the inner node within 1 ns} 1530 930 0 0 0.2 0.2 {}
C {blare/res.sym} 1600 880 0 0 {name=R12 value="\{2000k*res_scale\} m=32"}
C {lab_pin.sym} 1600 850 0 1 {name=l71 lab=B5}
C {lab_pin.sym} 1600 910 0 1 {name=l72 lab=VMID}
T {bit 6, 64 units of 0.408 fF} -70 1150 0 0 0.2 0.2 {}
C {blare/cap.sym} 0 1100 0 0 {name=C13 value="\{0.408f*cap_scale\} m=64"}
C {lab_pin.sym} 0 1070 0 1 {name=l73 lab=P}
C {lab_pin.sym} 0 1130 0 1 {name=l74 lab=A6}
T {bit 6, 64 units of 0.408 fF} 250 1150 0 0 0.2 0.2 {}
C {blare/cap.sym} 320 1100 0 0 {name=C14 value="\{0.408f*cap_scale\} m=64"}
C {lab_pin.sym} 320 1070 0 1 {name=l75 lab=N}
C {lab_pin.sym} 320 1130 0 1 {name=l76 lab=B6}
T {one fin a unit, on resistance under a tenth of the period} 570 1150 0 0 0.2 0.2 {}
C {blare/pfet.sym} 640 1100 0 0 {name=N7 model=pmos_lvt l=20n nfin=64}
C {lab_pin.sym} 660 1070 0 1 {name=l77 lab=A6}
C {lab_pin.sym} 620 1100 0 0 {name=l78 lab=M6}
C {lab_pin.sym} 660 1130 0 1 {name=l79 lab=B6}
C {lab_pin.sym} 660 1100 0 1 {name=l80 lab=VDD}
T {unit bias, settles the inner node within 1 ns} 890 1150 0 0 0.2 0.2 {}
C {blare/res.sym} 960 1100 0 0 {name=R13 value="\{2000k*res_scale\} m=64"}
C {lab_pin.sym} 960 1070 0 1 {name=l81 lab=A6}
C {lab_pin.sym} 960 1130 0 1 {name=l82 lab=VMID}
T {unit bias, settles the inner node within 1 ns} 1210 1150 0 0 0.2 0.2 {}
C {blare/res.sym} 1280 1100 0 0 {name=R14 value="\{2000k*res_scale\} m=64"}
C {lab_pin.sym} 1280 1070 0 1 {name=l83 lab=B6}
C {lab_pin.sym} 1280 1130 0 1 {name=l84 lab=VMID}
T {bit 7, 128 units of 0.408 fF} 1530 1150 0 0 0.2 0.2 {}
C {blare/cap.sym} 1600 1100 0 0 {name=C15 value="\{0.408f*cap_scale\} m=128"}
C {lab_pin.sym} 1600 1070 0 1 {name=l85 lab=P}
C {lab_pin.sym} 1600 1130 0 1 {name=l86 lab=A7}
T {bit 7, 128 units of 0.408 fF} -70 1370 0 0 0.2 0.2 {}
C {blare/cap.sym} 0 1320 0 0 {name=C16 value="\{0.408f*cap_scale\} m=128"}
C {lab_pin.sym} 0 1290 0 1 {name=l87 lab=N}
C {lab_pin.sym} 0 1350 0 1 {name=l88 lab=B7}
T {one fin a unit, on resistance under a tenth of the period} 250 1370 0 0 0.2 0.2 {}
C {blare/pfet.sym} 320 1320 0 0 {name=N8 model=pmos_lvt l=20n nfin=128}
C {lab_pin.sym} 340 1290 0 1 {name=l89 lab=A7}
C {lab_pin.sym} 300 1320 0 0 {name=l90 lab=M7}
C {lab_pin.sym} 340 1350 0 1 {name=l91 lab=B7}
C {lab_pin.sym} 340 1320 0 1 {name=l92 lab=VDD}
T {unit bias, settles the inner node within 1 ns} 570 1370 0 0 0.2 0.2 {}
C {blare/res.sym} 640 1320 0 0 {name=R15 value="\{2000k*res_scale\} m=128"}
C {lab_pin.sym} 640 1290 0 1 {name=l93 lab=A7}
C {lab_pin.sym} 640 1350 0 1 {name=l94 lab=VMID}
T {unit bias, settles the inner node within 1 ns} 890 1370 0 0 0.2 0.2 {}
C {blare/res.sym} 960 1320 0 0 {name=R16 value="\{2000k*res_scale\} m=128"}
C {lab_pin.sym} 960 1290 0 1 {name=l95 lab=B7}
C {lab_pin.sym} 960 1350 0 1 {name=l96 lab=VMID}
C {iopin.sym} -400 -160 0 0 {name=p1 lab=P}
C {iopin.sym} -400 -200 0 0 {name=p2 lab=N}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=M0}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=M1}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=M2}
C {ipin.sym} -400 -360 0 0 {name=p6 lab=M3}
C {ipin.sym} -400 -400 0 0 {name=p7 lab=M4}
C {ipin.sym} -400 -440 0 0 {name=p8 lab=M5}
C {ipin.sym} -400 -480 0 0 {name=p9 lab=M6}
C {ipin.sym} -400 -520 0 0 {name=p10 lab=M7}
C {iopin.sym} -400 -560 0 0 {name=p11 lab=VMID}
C {iopin.sym} -400 -600 0 0 {name=p12 lab=VDD}
