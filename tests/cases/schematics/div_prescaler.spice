* Reference netlist of div_prescaler before the redraw, made by tests/test_schematic_netlists.py --reference div_prescaler
.subckt div_prescaler CK RUN MCB CKB X YB VDD VSS
*.PININFO CK:I RUN:I MCB:I CKB:O X:O YB:O VDD:B VSS:B
N1 CKB CK VDD VDD pmos_lvt l=20n nfin=2
N2 CKB CK VSS VSS nmos_lvt l=20n nfin=2
N3 clock CKB VDD VDD pmos_lvt l=20n nfin=3
N4 clock CKB VSS VSS nmos_lvt l=20n nfin=3
N5 x_up1 X VDD VDD pmos_lvt l=20n nfin=2
N6 x_up2 swallow x_up1 VDD pmos_lvt l=20n nfin=2
N7 x_stage1 clock x_up2 VDD pmos_lvt l=20n nfin=2
N8 x_stage1 X VSS VSS nmos_lvt l=20n nfin=1
N9 x_stage1 swallow VSS VSS nmos_lvt l=20n nfin=1
N10 x_stage2 clock VDD VDD pmos_lvt l=20n nfin=1
N11 x_stage2 x_stage1 x_down2 VSS nmos_lvt l=20n nfin=2
N12 x_down2 clock VSS VSS nmos_lvt l=20n nfin=2
N13 X x_stage2 VDD VDD pmos_lvt l=20n nfin=4
N14 X clock x_down3 VSS nmos_lvt l=20n nfin=3
N15 x_down3 x_stage2 x_down4 VSS nmos_lvt l=20n nfin=3
N16 y_up1 X VDD VDD pmos_lvt l=20n nfin=1
N17 y_stage1 clock y_up1 VDD pmos_lvt l=20n nfin=1
N18 y_stage1 X VSS VSS nmos_lvt l=20n nfin=1
N19 y_stage2 clock VDD VDD pmos_lvt l=20n nfin=1
N20 y_stage2 y_stage1 y_down2 VSS nmos_lvt l=20n nfin=2
N21 y_down2 clock VSS VSS nmos_lvt l=20n nfin=2
N22 YB y_stage2 VDD VDD pmos_lvt l=20n nfin=1
N23 YB clock y_down3 VSS nmos_lvt l=20n nfin=1
N24 y_down3 y_stage2 VSS VSS nmos_lvt l=20n nfin=1
N25 w_up YB VDD VDD pmos_lvt l=20n nfin=1
N26 swallow MCB w_up VDD pmos_lvt l=20n nfin=1
N27 X RUN VDD VDD pmos_lvt l=20n nfin=1
N28 x_down4 RUN VSS VSS nmos_lvt l=20n nfin=4
N29 swallow YB VSS VSS nmos_lvt l=20n nfin=1
N30 swallow MCB VSS VSS nmos_lvt l=20n nfin=1
.ends
