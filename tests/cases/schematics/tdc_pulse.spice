* Reference netlist of tdc_pulse before the redraw, made by tests/test_schematic_netlists.py --reference tdc_pulse
.subckt tdc_pulse A B P VDD VSS
*.PININFO A:I B:I P:O VDD:B VSS:B
N1 Y1 A VDD VDD pmos_lvt l=20n nfin=1
N2 SB B Y1 VDD pmos_lvt l=20n nfin=1
N3 Y2 B VDD VDD pmos_lvt l=20n nfin=1
N4 SB A Y2 VDD pmos_lvt l=20n nfin=1
N5 SB A VSS VSS nmos_lvt l=20n nfin=8
N6 SB B VSS VSS nmos_lvt l=20n nfin=8
N7 CB A VDD VDD pmos_lvt l=20n nfin=1
N8 CB B VDD VDD pmos_lvt l=20n nfin=1
N9 CB A Z1 VSS nmos_lvt l=20n nfin=6
N10 Z1 B VSS VSS nmos_lvt l=20n nfin=6
N11 CB B Z2 VSS nmos_lvt l=20n nfin=6
N12 Z2 A VSS VSS nmos_lvt l=20n nfin=6
C1 CB VSS {0.1f*cap_scale}
N13 STOP CB VSS VSS nmos_lvt l=20n nfin=2
N14 STOP CB VDD VDD pmos_lvt l=20n nfin=4
C2 STOP VSS {12.4f*cap_scale}
N15 Y3 SB VDD VDD pmos_lvt l=20n nfin=2
N16 PX STOP Y3 VDD pmos_lvt l=20n nfin=4
N17 PX SB VSS VSS nmos_lvt l=20n nfin=1
N18 PX STOP VSS VSS nmos_lvt l=20n nfin=4
N19 PB PX VSS VSS nmos_lvt l=20n nfin=2
N20 PB PX VDD VDD pmos_lvt l=20n nfin=2
N21 P PB VSS VSS nmos_lvt l=20n nfin=6
N22 P PB VDD VDD pmos_lvt l=20n nfin=6
.ends
