* Reference netlist of tdc_sampler before the redraw, made by tests/test_schematic_netlists.py --reference tdc_sampler
.subckt tdc_sampler LINE CK LEVEL VDD VSS
*.PININFO LINE:I CK:O LEVEL:O VDD:B VSS:B
N1 SENSE LINE STACK VSS nmos_lvt l=20n nfin=3
N2 STACK ARM VSS VSS nmos_lvt l=20n nfin=3
N3 SENSE CK VDD VDD pmos_lvt l=20n nfin=1
N4 SENSE ARM VDD VDD pmos_lvt l=20n nfin=2
N5 CK SENSE VDD VDD pmos_lvt l=20n nfin=3
N6 CK SENSE VSS VSS nmos_lvt l=20n nfin=2
N7 ARM CK VSS VSS nmos_lvt l=20n nfin=1
N8 ARM LINE ARMUP VDD pmos_lvt l=20n nfin=2
N9 ARMUP CK VDD VDD pmos_lvt l=20n nfin=2
C1 ARM VSS {0.5f*cap_scale}
N10 LEVEL LINE VDD VDD pmos_lvt l=20n nfin=1
N11 LEVEL LINE VSS VSS nmos_lvt l=20n nfin=1
.ends
