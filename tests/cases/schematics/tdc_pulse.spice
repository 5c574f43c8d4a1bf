* Reference netlist of tdc_pulse before the redraw, made by tests/test_schematic_netlists.py --reference tdc_pulse
.subckt tdc_pulse A B P TRIM VDD VSS
*.PININFO A:I B:I P:O TRIM:O VDD:B VSS:B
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
N13 STOP D8 VSS VSS nmos_lvt l=20n nfin=4
N14 STOP D8 VDD VDD pmos_lvt l=20n nfin=8
N15 Y3 SB VDD VDD pmos_lvt l=20n nfin=2
N16 PX STOP Y3 VDD pmos_lvt l=20n nfin=4
N17 PX SB VSS VSS nmos_lvt l=20n nfin=1
N18 PX STOP VSS VSS nmos_lvt l=20n nfin=4
N19 PB PX VSS VSS nmos_lvt l=20n nfin=2
N20 PB PX VDD VDD pmos_lvt l=20n nfin=2
N21 P PB VSS VSS nmos_lvt l=20n nfin=6
N22 P PB VDD VDD pmos_lvt l=20n nfin=6
N30 D1 CB VDD VDD pmos_lvt l=20n nfin=8
N31 D1 CB VSS VSS nmos_lvt l=20n nfin=4
C10 D1 VSS {0.84f*cap_scale}
N32 TRIM D1 VDD VDD pmos_lvt l=20n nfin=8
N33 TRIM D1 VSS VSS nmos_lvt l=20n nfin=6
C11 TRIM VSS {0.84f*cap_scale}
N34 D3 TRIM VDD VDD pmos_lvt l=20n nfin=8
N35 D3 TRIM VSS VSS nmos_lvt l=20n nfin=4
C12 D3 VSS {0.84f*cap_scale}
N36 D4 D3 VDD VDD pmos_lvt l=20n nfin=8
N37 D4 D3 VSS VSS nmos_lvt l=20n nfin=6
C13 D4 VSS {0.84f*cap_scale}
N38 D5 D4 VDD VDD pmos_lvt l=20n nfin=8
N39 D5 D4 VSS VSS nmos_lvt l=20n nfin=4
C14 D5 VSS {0.84f*cap_scale}
N40 D6 D5 VDD VDD pmos_lvt l=20n nfin=8
N41 D6 D5 VSS VSS nmos_lvt l=20n nfin=6
C15 D6 VSS {0.84f*cap_scale}
N42 D7 D6 VDD VDD pmos_lvt l=20n nfin=8
N43 D7 D6 VSS VSS nmos_lvt l=20n nfin=4
C16 D7 VSS {0.84f*cap_scale}
N44 D8 D7 VDD VDD pmos_lvt l=20n nfin=8
N45 D8 D7 VSS VSS nmos_lvt l=20n nfin=6
C17 D8 VSS {0.84f*cap_scale}
.ends
