* Reference netlist of tdc_sampler before the redraw, made by tests/test_schematic_netlists.py --reference tdc_sampler
.subckt tdc_sampler SET CLEAR END RSTN Q QB VDD VSS
*.PININFO SET:I CLEAR:I END:I RSTN:I Q:O QB:O VDD:B VSS:B
N1 QB CLEAR VDD VDD pmos_lvt l=20n nfin=4
N2 QB SET VSS VSS nmos_lvt l=20n nfin=2
N3 QB END VDD VDD pmos_lvt l=20n nfin=2
N4 QB QI VDD VDD pmos_lvt l=20n nfin=1
N5 QB QI K VSS nmos_lvt l=20n nfin=2
N6 K RSTN VSS VSS nmos_lvt l=20n nfin=2
N7 QB RSTN VDD VDD pmos_lvt l=20n nfin=2
N8 QI QB VDD VDD pmos_lvt l=20n nfin=1
N9 QI QB VSS VSS nmos_lvt l=20n nfin=1
N10 Q QB VDD VDD pmos_lvt l=20n nfin=2
N11 Q QB VSS VSS nmos_lvt l=20n nfin=2
.ends
