v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bit 0, weight 1} -70 50 0 0 0.2 0.2 {}
C {blare/cap.sym} 0 0 0 0 {name=C1 value=\{5.21f*cap_scale\}}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=P}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=A0}
T {bit 0, weight 1} 250 50 0 0 0.2 0.2 {}
C {blare/cap.sym} 320 0 0 0 {name=C2 value=\{5.21f*cap_scale\}}
C {lab_pin.sym} 320 -30 0 1 {name=l3 lab=N}
C {lab_pin.sym} 320 30 0 1 {name=l4 lab=B0}
T {on resistance under a tenth of the period} 570 50 0 0 0.2 0.2 {}
C {blare/pfet.sym} 640 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 660 -30 0 1 {name=l5 lab=A0}
C {lab_pin.sym} 620 0 0 0 {name=l6 lab=C0}
C {lab_pin.sym} 660 30 0 1 {name=l7 lab=B0}
C {lab_pin.sym} 660 0 0 1 {name=l8 lab=VDD}
T {bias, settles the inner node within 1 ns} 890 50 0 0 0.2 0.2 {}
C {blare/res.sym} 960 0 0 0 {name=R1 value=\{192k*res_scale\}}
C {lab_pin.sym} 960 -30 0 1 {name=l9 lab=A0}
C {lab_pin.sym} 960 30 0 1 {name=l10 lab=VMID}
T {bias, settles the inner node within 1 ns} 1210 50 0 0 0.2 0.2 {}
C {blare/res.sym} 1280 0 0 0 {name=R2 value=\{192k*res_scale\}}
C {lab_pin.sym} 1280 -30 0 1 {name=l11 lab=B0}
C {lab_pin.sym} 1280 30 0 1 {name=l12 lab=VMID}
T {bit 1, weight 2} 1530 50 0 0 0.2 0.2 {}
C {blare/cap.sym} 1600 0 0 0 {name=C3 value=\{10.26f*cap_scale\}}
C {lab_pin.sym} 1600 -30 0 1 {name=l13 lab=P}
C {lab_pin.sym} 1600 30 0 1 {name=l14 lab=A1}
T {bit 1, weight 2} -70 270 0 0 0.2 0.2 {}
C {blare/cap.sym} 0 220 0 0 {name=C4 value=\{10.26f*cap_scale\}}
C {lab_pin.sym} 0 190 0 1 {name=l15 lab=N}
C {lab_pin.sym} 0 250 0 1 {name=l16 lab=B1}
T {on resistance under a tenth of the period} 250 270 0 0 0.2 0.2 {}
C {blare/pfet.sym} 320 220 0 0 {name=N2 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 340 190 0 1 {name=l17 lab=A1}
C {lab_pin.sym} 300 220 0 0 {name=l18 lab=C1}
C {lab_pin.sym} 340 250 0 1 {name=l19 lab=B1}
C {lab_pin.sym} 340 220 0 1 {name=l20 lab=VDD}
T {bias, settles the inner node within 1 ns} 570 270 0 0 0.2 0.2 {}
C {blare/res.sym} 640 220 0 0 {name=R3 value=\{97.5k*res_scale\}}
C {lab_pin.sym} 640 190 0 1 {name=l21 lab=A1}
C {lab_pin.sym} 640 250 0 1 {name=l22 lab=VMID}
T {bias, settles the inner node within 1 ns} 890 270 0 0 0.2 0.2 {}
C {blare/res.sym} 960 220 0 0 {name=R4 value=\{97.5k*res_scale\}}
C {lab_pin.sym} 960 190 0 1 {name=l23 lab=B1}
C {lab_pin.sym} 960 250 0 1 {name=l24 lab=VMID}
T {bit 2, weight 4} 1210 270 0 0 0.2 0.2 {}
C {blare/cap.sym} 1280 220 0 0 {name=C5 value=\{20.37f*cap_scale\}}
C {lab_pin.sym} 1280 190 0 1 {name=l25 lab=P}
C {lab_pin.sym} 1280 250 0 1 {name=l26 lab=A2}
T {bit 2, weight 4} 1530 270 0 0 0.2 0.2 {}
C {blare/cap.sym} 1600 220 0 0 {name=C6 value=\{20.37f*cap_scale\}}
C {lab_pin.sym} 1600 190 0 1 {name=l27 lab=N}
C {lab_pin.sym} 1600 250 0 1 {name=l28 lab=B2}
T {on resistance under a tenth of the period} -70 490 0 0 0.2 0.2 {}
C {blare/pfet.sym} 0 440 0 0 {name=N3 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 20 410 0 1 {name=l29 lab=A2}
C {lab_pin.sym} -20 440 0 0 {name=l30 lab=C2}
C {lab_pin.sym} 20 470 0 1 {name=l31 lab=B2}
C {lab_pin.sym} 20 440 0 1 {name=l32 lab=VDD}
T {bias, settles the inner node within 1 ns} 250 490 0 0 0.2 0.2 {}
C {blare/res.sym} 320 440 0 0 {name=R5 value=\{49.1k*res_scale\}}
C {lab_pin.sym} 320 410 0 1 {name=l33 lab=A2}
C {lab_pin.sym} 320 470 0 1 {name=l34 lab=VMID}
T {bias, settles the inner node within 1 ns} 570 490 0 0 0.2 0.2 {}
C {blare/res.sym} 640 440 0 0 {name=R6 value=\{49.1k*res_scale\}}
C {lab_pin.sym} 640 410 0 1 {name=l35 lab=B2}
C {lab_pin.sym} 640 470 0 1 {name=l36 lab=VMID}
T {bit 3, weight 8} 890 490 0 0 0.2 0.2 {}
C {blare/cap.sym} 960 440 0 0 {name=C7 value=\{40.57f*cap_scale\}}
C {lab_pin.sym} 960 410 0 1 {name=l37 lab=P}
C {lab_pin.sym} 960 470 0 1 {name=l38 lab=A3}
T {bit 3, weight 8} 1210 490 0 0 0.2 0.2 {}
C {blare/cap.sym} 1280 440 0 0 {name=C8 value=\{40.57f*cap_scale\}}
C {lab_pin.sym} 1280 410 0 1 {name=l39 lab=N}
C {lab_pin.sym} 1280 470 0 1 {name=l40 lab=B3}
T {on resistance under a tenth of the period} 1530 490 0 0 0.2 0.2 {}
C {blare/pfet.sym} 1600 440 0 0 {name=N4 model=pmos_lvt l=20n nfin=64}
C {lab_pin.sym} 1620 410 0 1 {name=l41 lab=A3}
C {lab_pin.sym} 1580 440 0 0 {name=l42 lab=C3}
C {lab_pin.sym} 1620 470 0 1 {name=l43 lab=B3}
C {lab_pin.sym} 1620 440 0 1 {name=l44 lab=VDD}
T {bias, settles the inner node within 1 ns} -70 710 0 0 0.2 0.2 {}
C {blare/res.sym} 0 660 0 0 {name=R7 value=\{24.6k*res_scale\}}
C {lab_pin.sym} 0 630 0 1 {name=l45 lab=A3}
C {lab_pin.sym} 0 690 0 1 {name=l46 lab=VMID}
T {bias, settles the inner node within 1 ns} 250 710 0 0 0.2 0.2 {}
C {blare/res.sym} 320 660 0 0 {name=R8 value=\{24.6k*res_scale\}}
C {lab_pin.sym} 320 630 0 1 {name=l47 lab=B3}
C {lab_pin.sym} 320 690 0 1 {name=l48 lab=VMID}
T {bit 4, weight 16} 570 710 0 0 0.2 0.2 {}
C {blare/cap.sym} 640 660 0 0 {name=C9 value=\{80.96f*cap_scale\}}
C {lab_pin.sym} 640 630 0 1 {name=l49 lab=P}
C {lab_pin.sym} 640 690 0 1 {name=l50 lab=A4}
T {bit 4, weight 16} 890 710 0 0 0.2 0.2 {}
C {blare/cap.sym} 960 660 0 0 {name=C10 value=\{80.96f*cap_scale\}}
C {lab_pin.sym} 960 630 0 1 {name=l51 lab=N}
C {lab_pin.sym} 960 690 0 1 {name=l52 lab=B4}
T {on resistance under a tenth of the period} 1210 710 0 0 0.2 0.2 {}
C {blare/pfet.sym} 1280 660 0 0 {name=N5 model=pmos_lvt l=20n nfin=127}
C {lab_pin.sym} 1300 630 0 1 {name=l53 lab=A4}
C {lab_pin.sym} 1260 660 0 0 {name=l54 lab=C4}
C {lab_pin.sym} 1300 690 0 1 {name=l55 lab=B4}
C {lab_pin.sym} 1300 660 0 1 {name=l56 lab=VDD}
T {bias, settles the inner node within 1 ns} 1530 710 0 0 0.2 0.2 {}
C {blare/res.sym} 1600 660 0 0 {name=R9 value=\{12.4k*res_scale\}}
C {lab_pin.sym} 1600 630 0 1 {name=l57 lab=A4}
C {lab_pin.sym} 1600 690 0 1 {name=l58 lab=VMID}
T {bias, settles the inner node within 1 ns} -70 930 0 0 0.2 0.2 {}
C {blare/res.sym} 0 880 0 0 {name=R10 value=\{12.4k*res_scale\}}
C {lab_pin.sym} 0 850 0 1 {name=l59 lab=B4}
C {lab_pin.sym} 0 910 0 1 {name=l60 lab=VMID}
C {iopin.sym} -400 -160 0 0 {name=p1 lab=P}
C {iopin.sym} -400 -200 0 0 {name=p2 lab=N}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=C0}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=C1}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=C2}
C {ipin.sym} -400 -360 0 0 {name=p6 lab=C3}
C {ipin.sym} -400 -400 0 0 {name=p7 lab=C4}
C {iopin.sym} -400 -440 0 0 {name=p8 lab=VMID}
C {iopin.sym} -400 -480 0 0 {name=p9 lab=VDD}
