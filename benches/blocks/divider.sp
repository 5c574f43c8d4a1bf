Divider block bench
* ---------------------------------------------------------------------------
* divider.sp   Divider deck template, filled in by divider.py
* ---------------------------------------------------------------------------
.include "@HEADER@"
.include "@NETLIST@"
.include "@FOLDER@/divider.spice"
.options method=trap rshunt=1e10 cshunt=1e-18 chgtol=1e-17

* Every node gets 10 Gohm to ground, since TSPC nodes float at DC and the
* operating point fails without it. The charge tolerance and 1 aF on every
* node keep the time step from collapsing on nodes of a few fF.

Vsupply VDD 0 {vdd}
Vdivider VDD_DIV 0 {vdd}

* clock, 15 ps edges behind 100 ohm
Vclock CLOCK_SOURCE 0 pulse(0 {vdd} 0 15p 15p {@PERIOD@/2-15p} @PERIOD@)
Rclock CLOCK_SOURCE CK 100

* reference through the reference buffer
Vref REF_SOURCE 0 pulse(0 {vdd} @REF_DELAY@ 40p 40p {@REF_PERIOD@/2-40p} @REF_PERIOD@)
Rref REF_SOURCE REF_IN 100
Xrefbuf REF_IN REF REFB VDD 0 refbuf
Xclock_load 0 VDD REFB CLOCK_LOAD INVx1_ASAP7_75t_R
Nreset_p RESET_LOAD REFB VDD VDD pmos_lvt l=20n nfin=2
Nreset_n RESET_LOAD REFB 0 0 nmos_lvt l=20n nfin=2
Nref_p1 REF_LOAD1 REF VDD VDD pmos_lvt l=20n nfin=4
Nref_n1 REF_LOAD1 REF 0 0 nmos_lvt l=20n nfin=4
Nref_p2 REF_LOAD2 REF VDD VDD pmos_lvt l=20n nfin=4
Nref_n2 REF_LOAD2 REF 0 0 nmos_lvt l=20n nfin=4

* controls from kit inverters, whose inputs carry the inverted levels
Vs0 S0_IN 0 @S0_IN@
Vs1 S1_IN 0 @S1_IN@
Vs2 S2_IN 0 @S2_IN@
Vrstb RSTB_IN 0 pwl(0 {vdd} @RELEASE@ {vdd} {@RELEASE@+30p} 0)
Xs0 0 VDD S0_IN S0 INVx1_ASAP7_75t_R
Xs1 0 VDD S1_IN S1 INVx1_ASAP7_75t_R
Xs2 0 VDD S2_IN S2 INVx1_ASAP7_75t_R
Xrstb 0 VDD RSTB_IN RSTB INVx1_ASAP7_75t_R

Xdivider CK REF S0 S1 S2 RSTB TC PH0 PH1 PH2 PH3 PH4 W0 W1 W2 W3 VDD_DIV 0 divider

* Every run starts with RSTB low. The operating point failed at typical
* without a start from the held state, so that state is given here.
.nodeset v(xdivider.hold)=@VDD@ v(xdivider.run)=0 v(xdivider.x)=@VDD@ v(xdivider.yb)=0
Xretime TC CK FB VDD 0 retime

* logic inputs and the TDC feedback input
Xph0 0 VDD PH0 PH0_LOAD INVx1_ASAP7_75t_R
Xph1 0 VDD PH1 PH1_LOAD INVx1_ASAP7_75t_R
Xph2 0 VDD PH2 PH2_LOAD INVx1_ASAP7_75t_R
Xph3 0 VDD PH3 PH3_LOAD INVx1_ASAP7_75t_R
Xph4 0 VDD PH4 PH4_LOAD INVx1_ASAP7_75t_R
Xw0 0 VDD W0 W0_LOAD INVx1_ASAP7_75t_R
Xw1 0 VDD W1 W1_LOAD INVx1_ASAP7_75t_R
Xw2 0 VDD W2 W2_LOAD INVx1_ASAP7_75t_R
Xw3 0 VDD W3 W3_LOAD INVx1_ASAP7_75t_R
Nfb_p1 FB_LOAD1 FB VDD VDD pmos_lvt l=20n nfin=4
Nfb_n1 FB_LOAD1 FB 0 0 nmos_lvt l=20n nfin=4
Nfb_p2 FB_LOAD2 FB VDD VDD pmos_lvt l=20n nfin=4
Nfb_n2 FB_LOAD2 FB 0 0 nmos_lvt l=20n nfin=4

.save v(CK) v(REF) v(RSTB) v(TC) v(FB) v(PH0) v(PH1) v(PH2) v(PH3) v(PH4) v(W0) v(W1) v(W2) v(W3)
+ i(Vdivider)
* maximum step a 50th of the clock period, 2.7 ps at 7.3 GHz
.tran 0.1p @STOP@ 0 @STEP@
.meas tran divider_current avg i(Vdivider) from=@POWER_FROM@ to=@STOP@

.control
run
set numdgt=15
wrdata @NAME@.txt v(CK) v(REF) v(RSTB) v(TC) v(FB) v(PH0) v(PH1) v(PH2) v(PH3) v(PH4)
+ v(W0) v(W1) v(W2) v(W3)
echo "clock path bench complete"
.endc
.end
