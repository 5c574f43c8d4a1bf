TDC conversions at the reference rate, one bench worker
* ---------------------------------------------------------------------------
* conversions.sp   TDC conversions through the loop's reset path
* ---------------------------------------------------------------------------
* Fields marked with a dollar sign are filled in by run.py.

.include "$header"
.include "$netlist"
.include "$folder/tdc.spice"

* supply, ramped so the operating point is the trivial one at zero volts
Vdd vdd 0 pwl(0 0 50p {vdd})

* reference, 40 ps edges behind 100 ohm, through refbuf
Vref ref_source 0 pwl($ref_pwl)
Rref ref_source REF_IN {100*res_scale}
Xrefbuf REF_IN REF REFB vdd 0 $refbuf_cell

* divider REF input and logic clock input
Nrefload1 ref_load REF vdd vdd pmos_lvt l=20n nfin=3
Nrefload2 ref_load REF 0 0 nmos_lvt l=20n nfin=4
Cref_load ref_load 0 {0.15f*cap_scale}
Xclock 0 vdd REFB logic_clock INVx1_ASAP7_75t_R
Cclock logic_clock 0 {0.15f*cap_scale}

* divider reset from a logic output, low while the logic is in reset
Vhold hold_source 0 pwl($hold_pwl)
Rhold hold_source hold_in {100*res_scale}
Xhold 0 vdd hold_in HOLDN INVx1_ASAP7_75t_R
Chold HOLDN 0 {1f*cap_scale}
Xreset REFB HOLDN RST RSTN vdd 0 $reset_cell

* feedback through an equivalent of the retime output stage
Vfb fb_source 0 pwl($fb_pwl)
Rfb fb_source fb_in {100*res_scale}
Nfb1 fb_mid fb_in vdd vdd pmos_lvt l=20n nfin=2
Nfb2 fb_mid fb_in 0 0 nmos_lvt l=20n nfin=2
Nfb3 FB fb_mid vdd vdd pmos_lvt l=20n nfin=4
Nfb4 FB fb_mid 0 0 nmos_lvt l=20n nfin=4
Cfb_mid fb_mid 0 {0.15f*cap_scale}

* routes of the shared inputs
Cref REF 0 {1f*cap_scale}
Cfb FB 0 {1f*cap_scale}
Crst RST 0 {1f*cap_scale}
Crstn RSTN 0 {1f*cap_scale}

* offset trim at a fixed mid setting, three of six units in
$trim

Xtdc REF FB RST RSTN T0 T1 T2 T3 T4 T5 SIGN Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ LAPA1 LAPA2 LAPB1 LAPB2 DONE vdd 0 tdc

* logic input load on every output
$loads

.options method=trap $options
.tran $step $stop 0 $step
.save v(REF) v(REFB) v(FB) v(RST) v(RSTN) v(SIGN) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7)
+ v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13) v(Q14) v(Q15) v(LAPA1) v(LAPA2) v(LAPB1) v(LAPB2) v(DONE)

.control
set filetype=binary
run
write $raw
.endc
.end
