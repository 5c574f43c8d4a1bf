DCO tuning bench
* ---------------------------------------------------------------------------
* tuning.sp   DCO tuning deck template, filled in by run.py
* ---------------------------------------------------------------------------
.include "@HEADER@"
.include "@NETLIST@"
.include "@ASSEMBLY@"
.options method=trap

* stand-in for the next stages' clock inputs
* Every output carries its next gate. An output with device capacitance alone
* stalls ngspice (timestep too small) with the kit models at steps near 4 ps.
.subckt bench_inverter A Y VDD VSS
N1 Y A VDD VDD pmos_lvt l=20n nfin=2
N2 Y A VSS VSS nmos_lvt l=20n nfin=2
C1 Y VSS {1f*cap_scale}
.ends bench_inverter

Vsupply VDD 0 {vdd}

Xdco EN C0 C1 C2 C3 C4 M0 M1 M2 M3 M4 M5 M6 M7
+ F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15
+ F16 F17 F18 F19 F20 F21 F22 F23 F24 F25 F26 F27 F28 F29 F30 F31
+ F32 F33 F34 F35 F36 F37 F38 F39 F40 F41 F42 F43 F44 F45 F46 F47
+ F48 F49 F50 F51 F52 F53 F54 F55 F56 F57 F58 F59 F60 F61 F62 F63
+ CKP CKN VDD 0 dco

* CKP loads: divider input buffer, retime clock (two), output buffer
Xload1 CKP LOAD1 VDD 0 bench_inverter
Xload2 CKP LOAD2 VDD 0 bench_inverter
Xload3 CKP LOAD3 VDD 0 bench_inverter
Xload4 CKP LOAD4 VDD 0 bench_inverter

* CKN loads: output buffer and the matching dummy
Xload5 CKN LOAD5 VDD 0 bench_inverter
Xdummy CKN VDD 0 ckload

* control bits
* Static bits come straight from DC sources, since a driver only adds devices
* to every run. Bits that a step measurement moves pass a kit inverter.
@DRIVES@

* start from a snapshot of the running ring
.ic v(xdco.p1)=0 v(xdco.n1)={vdd} v(xdco.p2)={vdd} v(xdco.n2)=0 v(ckp)=0 v(ckn)={vdd}
.save v(ckp)

.control
set numdgt=12
@CONTROL@
echo "dco bench complete"
.endc
.end
