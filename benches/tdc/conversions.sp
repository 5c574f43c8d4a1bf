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
Rref ref_source ref_in 100
Vfb fb_source 0 pwl($fb_pwl)
Rfb fb_source fb_in 100
Vrst rst_source 0 pwl($rst_pwl)
Rrst rst_source rst_in 100

* buffers standing in for refbuf, retime and tdc_reset
Nref1 ref_mid ref_in 0 0 nmos_lvt l=20n nfin=2
Nref2 ref_mid ref_in vdd vdd pmos_lvt l=20n nfin=2
Nref3 REF ref_mid 0 0 nmos_lvt l=20n nfin=4
Nref4 REF ref_mid vdd vdd pmos_lvt l=20n nfin=4
Nfb1 fb_mid fb_in 0 0 nmos_lvt l=20n nfin=2
Nfb2 fb_mid fb_in vdd vdd pmos_lvt l=20n nfin=2
Nfb3 FB fb_mid 0 0 nmos_lvt l=20n nfin=4
Nfb4 FB fb_mid vdd vdd pmos_lvt l=20n nfin=4
Nrst1 rst_mid rst_in 0 0 nmos_lvt l=20n nfin=2
Nrst2 rst_mid rst_in vdd vdd pmos_lvt l=20n nfin=2
Nrst3 RST rst_mid 0 0 nmos_lvt l=20n nfin=3
Nrst4 RST rst_mid vdd vdd pmos_lvt l=20n nfin=3

* routes of the shared inputs
Cref REF 0 {1f*cap_scale}
Cfb FB 0 {1f*cap_scale}
Crst RST 0 {1f*cap_scale}

Xtdc REF FB RST SIGN Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ LAP0 LAP1 LAP2 DONE vdd 0 tdc

* logic input load on every output
$loads

.options method=trap $options
.tran $step $stop 0 $step
.save v(REF) v(FB) v(SIGN) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7)
+ v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13) v(Q14) v(Q15) v(LAP0) v(LAP1) v(LAP2) v(DONE)

.control
set filetype=binary
run
write $raw
.endc
.end
