* Reference netlist of dco_stage_enable before the redraw, made by tests/test_schematic_netlists.py --reference dco_stage_enable
.subckt dco_stage_enable IP IN OP ON EN VDD VSS
*.PININFO IP:I IN:I OP:O ON:O EN:I VDD:B VSS:B
N1 OP IP VDD VDD pmos_lvt l=20n nfin=48
N2 OP EN VDD VDD pmos_lvt l=20n nfin=2
N3 OP IP XN VSS nmos_lvt l=20n nfin=48
N4 XN EN VSS VSS nmos_lvt l=20n nfin=96
N5 XP ENB VDD VDD pmos_lvt l=20n nfin=96
N6 ON IN XP VDD pmos_lvt l=20n nfin=48
N7 ON IN VSS VSS nmos_lvt l=20n nfin=48
N8 ON ENB VSS VSS nmos_lvt l=20n nfin=2
N9 ENB EN VDD VDD pmos_lvt l=20n nfin=4
N10 ENB EN VSS VSS nmos_lvt l=20n nfin=4
N11 ON OP VDD VDD pmos_lvt l=20n nfin=12
N12 ON OP VSS VSS nmos_lvt l=20n nfin=12
N13 OP ON VDD VDD pmos_lvt l=20n nfin=12
N14 OP ON VSS VSS nmos_lvt l=20n nfin=12
.ends
