* Reference netlist of dco_stage before the redraw, made by tests/test_schematic_netlists.py --reference dco_stage
.subckt dco_stage IP IN OP ON VDD VSS
*.PININFO IP:I IN:I OP:O ON:O VDD:B VSS:B
N1 OP IP VDD VDD pmos_lvt l=20n nfin=48
N2 OP IP VSS VSS nmos_lvt l=20n nfin=48
N3 ON IN VDD VDD pmos_lvt l=20n nfin=48
N4 ON IN VSS VSS nmos_lvt l=20n nfin=48
N5 ON OP VDD VDD pmos_lvt l=20n nfin=12
N6 ON OP VSS VSS nmos_lvt l=20n nfin=12
N7 OP ON VDD VDD pmos_lvt l=20n nfin=12
N8 OP ON VSS VSS nmos_lvt l=20n nfin=12
.ends
