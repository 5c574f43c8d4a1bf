* Reference netlist of tdc_arbiter before the redraw, made by tests/test_schematic_netlists.py --reference tdc_arbiter
.subckt tdc_arbiter REF FB RST RSTN A B SIGN VDD VSS
*.PININFO REF:I FB:I RST:I RSTN:I A:O B:O SIGN:O VDD:B VSS:B
N1 AB A VDD VDD pmos_lvt l=20n nfin=2
N2 AB A KA VSS nmos_lvt l=20n nfin=2
N3 KA RSTN VSS VSS nmos_lvt l=20n nfin=2
N4 AB RSTN VDD VDD pmos_lvt l=20n nfin=2
N5 AB REF XA VSS nmos_lvt l=20n nfin=6
N6 XA RSTN VSS VSS nmos_lvt l=20n nfin=6
N7 A AB VDD VDD pmos_lvt l=20n nfin=8
N8 A AB VSS VSS nmos_lvt l=20n nfin=8
N9 BB B VDD VDD pmos_lvt l=20n nfin=2
N10 BB B KB VSS nmos_lvt l=20n nfin=2
N11 KB RSTN VSS VSS nmos_lvt l=20n nfin=2
N12 BB RSTN VDD VDD pmos_lvt l=20n nfin=2
N13 BB FB XB VSS nmos_lvt l=20n nfin=6
N14 XB EN VSS VSS nmos_lvt l=20n nfin=6
N15 B BB VDD VDD pmos_lvt l=20n nfin=8
N16 B BB VSS VSS nmos_lvt l=20n nfin=8
N17 ARM FB VDD VDD pmos_lvt l=20n nfin=2
N18 ARM FB Y1 VSS nmos_lvt l=20n nfin=2
N19 Y1 REF Y2 VSS nmos_lvt l=20n nfin=2
N20 Y2 B VSS VSS nmos_lvt l=20n nfin=2
N21 Y3 ARMB VDD VDD pmos_lvt l=20n nfin=2
N22 ARM REF Y3 VDD pmos_lvt l=20n nfin=2
N23 ARM ARMB VSS VSS nmos_lvt l=20n nfin=1
N24 ARMB ARM VDD VDD pmos_lvt l=20n nfin=1
N25 ARMB ARM VSS VSS nmos_lvt l=20n nfin=1
N26 Z ARMB VDD VDD pmos_lvt l=20n nfin=2
N27 EN RST Z VDD pmos_lvt l=20n nfin=2
N28 EN ARMB VSS VSS nmos_lvt l=20n nfin=1
N29 EN RST VSS VSS nmos_lvt l=20n nfin=1
N30 G1 A VDD VDD pmos_lvt l=20n nfin=2
N31 G1 A X1 VSS nmos_lvt l=20n nfin=2
N32 X1 SIGN VSS VSS nmos_lvt l=20n nfin=2
N33 G1 SIGN VDD VDD pmos_lvt l=20n nfin=2
N34 SIGN B VDD VDD pmos_lvt l=20n nfin=2
N35 SIGN B X2 VSS nmos_lvt l=20n nfin=2
N36 X2 G1 VSS VSS nmos_lvt l=20n nfin=2
N37 SIGN G1 VDD VDD pmos_lvt l=20n nfin=2
N38 VSS G1 VSS VSS nmos_lvt l=20n nfin=8
.ends
