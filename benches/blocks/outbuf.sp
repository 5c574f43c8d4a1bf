Output buffer block bench
* ---------------------------------------------------------------------------
* outbuf.sp   Output buffer deck template, filled in by outbuf.py
* ---------------------------------------------------------------------------
.include "@HEADER@"
.include "@NETLIST@"
.options method=trap rshunt=1e10 cshunt=1e-18 chgtol=1e-17

* Every node gets 10 Gohm to ground, since the operating point of the kit
* flip-flops fails without it. The charge tolerance and 1 aF on every node
* keep the time step from collapsing on nodes of a few fF.

Vsupply VDD 0 {vdd}
Vbuffer VDD_OUT 0 {vdd}

* complementary DCO outputs, 15 ps edges behind 100 ohm
Vckp CKP_SOURCE 0 pulse(0 {vdd} 0 15p 15p {@PERIOD@/2-15p} @PERIOD@)
Vckn CKN_SOURCE 0 pulse({vdd} 0 0 15p 15p {@PERIOD@/2-15p} @PERIOD@)
Rckp CKP_SOURCE CKP 100
Rckn CKN_SOURCE CKN 100

Xoutbuf CKP CKN OUTP OUTN VDD_OUT 0 outbuf

* serializer clock pins: four kit flip-flops and 5 fF on each side
Vdata DATA 0 0
Xp1 0 VDD OUTP DATA QP1 DFFHQNx1_ASAP7_75t_R
Xp2 0 VDD OUTP DATA QP2 DFFHQNx1_ASAP7_75t_R
Xp3 0 VDD OUTP DATA QP3 DFFHQNx1_ASAP7_75t_R
Xp4 0 VDD OUTP DATA QP4 DFFHQNx1_ASAP7_75t_R
Xn1 0 VDD OUTN DATA QN1 DFFHQNx1_ASAP7_75t_R
Xn2 0 VDD OUTN DATA QN2 DFFHQNx1_ASAP7_75t_R
Xn3 0 VDD OUTN DATA QN3 DFFHQNx1_ASAP7_75t_R
Xn4 0 VDD OUTN DATA QN4 DFFHQNx1_ASAP7_75t_R
Cp OUTP 0 {5f*cap_scale}
Cn OUTN 0 {5f*cap_scale}

.save v(CKP) v(CKN) v(OUTP) v(OUTN) i(Vbuffer)
* maximum step a 200th of the clock period, 1 ps at 5 GHz
.tran 0.1p @STOP@ 0 @STEP@
.meas tran buffer_current avg i(Vbuffer) from=@SETTLE@ to=@STOP@

.control
run
set numdgt=15
wrdata @NAME@.txt v(CKP) v(CKN) v(OUTP) v(OUTN)
echo "clock path bench complete"
.endc
.end
