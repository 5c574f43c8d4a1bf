Reference buffer block bench
* ---------------------------------------------------------------------------
* refbuf.sp   Reference buffer deck template, filled in by refbuf.py
* ---------------------------------------------------------------------------
.include "@HEADER@"
.include "@NETLIST@"
.options method=trap rshunt=1e10 cshunt=1e-18 chgtol=1e-17

* Every node gets 10 Gohm to ground, since TSPC nodes float at DC and the
* operating point fails without it. The charge tolerance and 1 aF on every
* node keep the time step from collapsing on nodes of a few fF.

Vsupply VDD 0 {vdd}
Vbuffer VDD_REF 0 {vdd}

* reference, 40 ps edges behind 100 ohm
Vref REF_SOURCE 0 pulse(0 {vdd} 100p 40p 40p {@PERIOD@/2-40p} @PERIOD@)
Rref REF_SOURCE REF_IN 100

Xrefbuf REF_IN REF REFB VDD_REF 0 refbuf

* REF loads: TDC inputs and the divider's synchroniser
Nref_p1 REF_LOAD1 REF VDD VDD pmos_lvt l=20n nfin=4
Nref_n1 REF_LOAD1 REF 0 0 nmos_lvt l=20n nfin=4
Nref_p2 REF_LOAD2 REF VDD VDD pmos_lvt l=20n nfin=4
Nref_n2 REF_LOAD2 REF 0 0 nmos_lvt l=20n nfin=4
Vclock CKB 0 0
Xsync REF CKB EN ENB EN_WRAP ENB_WRAP REF_SAMPLED_B VDD 0 div_sync

* REFB loads: TDC reset input and the logic clock inverter
Nreset_p RESET_LOAD REFB VDD VDD pmos_lvt l=20n nfin=2
Nreset_n RESET_LOAD REFB 0 0 nmos_lvt l=20n nfin=2
Xclock_load 0 VDD REFB CLOCK_LOAD INVx1_ASAP7_75t_R

.save v(REF_IN) v(REF) v(REFB) i(Vbuffer)
* maximum step 1 ps
.tran 0.1p @STOP@ 0 @STEP@
.meas tran buffer_current avg i(Vbuffer) from=@PERIOD@ to=@STOP@

.control
run
set numdgt=15
wrdata @NAME@.txt v(REF_IN) v(REF) v(REFB)
echo "clock path bench complete"
.endc
.end
