Retime block bench
* ---------------------------------------------------------------------------
* retime.sp   Retime deck template, filled in by retime.py
* ---------------------------------------------------------------------------
.include "@HEADER@"
.include "@NETLIST@"
.include "@FOLDER@/divider.spice"
.options method=trap rshunt=1e10 cshunt=1e-18 chgtol=1e-17

* Every node gets 10 Gohm to ground, since TSPC nodes float at DC and the
* operating point fails without it. The charge tolerance and 1 aF on every
* node keep the time step from collapsing on nodes of a few fF.

Vsupply VDD 0 {vdd}

* clock, 15 ps edges behind 100 ohm
Vclock CLOCK_SOURCE 0 pulse(0 {vdd} 0 15p 15p {@PERIOD@/2-15p} @PERIOD@)
Rclock CLOCK_SOURCE CK 100

* data, either a timed source or the divider
@DATA@

Xretime D CK FB VDD 0 retime

* TDC feedback input
Nfb_p1 FB_LOAD1 FB VDD VDD pmos_lvt l=20n nfin=4
Nfb_n1 FB_LOAD1 FB 0 0 nmos_lvt l=20n nfin=4
Nfb_p2 FB_LOAD2 FB VDD VDD pmos_lvt l=20n nfin=4
Nfb_n2 FB_LOAD2 FB 0 0 nmos_lvt l=20n nfin=4

.save v(CK) v(D) v(FB)
* maximum step an 80th of the clock period, 1.7 ps at 7.3 GHz
.tran 0.1p @STOP@ 0 @STEP@

.control
run
set numdgt=15
wrdata @NAME@.txt v(CK) v(D) v(FB)
echo "clock path bench complete"
.endc
.end
