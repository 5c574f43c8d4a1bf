* Reference netlist of tdc_reset before the redraw, made by tests/test_schematic_netlists.py --reference tdc_reset
.subckt tdc_reset CKR HOLDN RST RSTN VDD VSS
*.PININFO CKR:I HOLDN:I RST:O RSTN:O VDD:B VSS:B
N1 STARTB CKR VDD VDD pmos_lvt l=20n nfin=2
R1 STARTB E1 {5k*res_scale}
N2 E1 CKR VSS VSS nmos_lvt l=20n nfin=2
C1 STARTB VSS {5f*cap_scale}
N3 SLOW CKR VDD VDD pmos_lvt l=20n nfin=2
R2 SLOW E2 {13k*res_scale}
N4 E2 CKR VSS VSS nmos_lvt l=20n nfin=2
C2 SLOW VSS {15f*cap_scale}
N5 STOP SLOW VDD VDD pmos_lvt l=20n nfin=1
N6 STOP SLOW VSS VSS nmos_lvt l=20n nfin=1
N7 Y STARTB VDD VDD pmos_lvt l=20n nfin=2
N8 PULSE STOP Y VDD pmos_lvt l=20n nfin=2
N9 PULSE HOLDN Z VSS nmos_lvt l=20n nfin=2
N10 Z STARTB VSS VSS nmos_lvt l=20n nfin=2
N11 PULSE HOLDN VDD VDD pmos_lvt l=20n nfin=2
N12 Z STOP VSS VSS nmos_lvt l=20n nfin=2
N13 PULSEB PULSE VDD VDD pmos_lvt l=20n nfin=4
N14 PULSEB PULSE VSS VSS nmos_lvt l=20n nfin=4
N15 RST PULSEB VDD VDD pmos_lvt l=20n nfin=12
N16 RST PULSEB VSS VSS nmos_lvt l=20n nfin=12
N17 RSTN RST VDD VDD pmos_lvt l=20n nfin=24
N18 RSTN RST VSS VSS nmos_lvt l=20n nfin=24
.ends
