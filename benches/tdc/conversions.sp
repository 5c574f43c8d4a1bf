* ---------------------------------------------------------------------------
* conversions.sp   TDC conversions for one bench worker
* ---------------------------------------------------------------------------
* Fields marked with a dollar sign are filled in by run.py.

.include "$header"
.include "$netlist"
.include "$folder/tdc.spice"

* supply, ramped so the operating point is the trivial one at zero volts
Vdd vdd 0 pwl(0 0 50p {vdd})

* stimulus behind 100 ohm, 40 ps edges
Vref ref_source 0 pwl($ref_pwl)
Rref ref_source REF 100
Vfb fb_source 0 pwl($fb_pwl)
Rfb fb_source FB 100
Vrst rst_source 0 pwl($rst_pwl)
Rrst rst_source RST 100

* routes of the shared inputs
Cref REF 0 {1f*cap_scale}
Cfb FB 0 {1f*cap_scale}
Crst RST 0 {1f*cap_scale}

Xtdc REF FB RST SIGN Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ LAP0 LAP1 LAP2 DONE vdd 0 tdc

* logic input load on every output
$loads

.options method=trap
.tran $step $stop 0 $step
.save v(REF) v(FB) v(SIGN) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7)
+ v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13) v(Q14) v(Q15) v(LAP0) v(LAP1) v(LAP2) v(DONE)

.control
set filetype=binary
run
write $raw
.endc
.end
