* Reference netlist of tdc_stage before the redraw, made by tests/test_schematic_netlists.py --reference tdc_stage
.subckt tdc_stage IN MID OUT VDD VSS
*.PININFO IN:I MID:O OUT:O VDD:B VSS:B
N1 MID IN VSS VSS nmos_lvt l=20n nfin=4
N2 MID IN VDD VDD pmos_lvt l=20n nfin=8
N3 OUT MID VSS VSS nmos_lvt l=20n nfin=6
N4 OUT MID VDD VDD pmos_lvt l=20n nfin=8
C1 MID VSS {0.84f*cap_scale}
C2 OUT VSS {0.84f*cap_scale}
.ends
