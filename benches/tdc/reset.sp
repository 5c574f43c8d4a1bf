* ---------------------------------------------------------------------------
* reset.sp   RST pulse from tdc_reset on its TDC load
* ---------------------------------------------------------------------------
* Fields marked with a dollar sign are filled in by run.py.

.include "$header"
.include "$netlist"
.include "$folder/tdc.spice"

Vdd vdd 0 pwl(0 0 50p {vdd})

* CKR is REF inverted: rises at 1.6 ns in each 3.2 ns cycle
Vckr ckr_source 0 pwl($ckr_pwl)
Rckr ckr_source CKR 100
Cckr CKR 0 {1f*cap_scale}

Xreset CKR RST vdd 0 tdc_reset
Crst RST 0 {1f*cap_scale}

* idle TDC as the RST load
Xtdc 0 0 RST SIGN Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ LAP0 LAP1 LAP2 DONE vdd 0 tdc

.options method=trap
.tran $step $stop 0 $step
.save v(CKR) v(RST)

.control
set filetype=binary
run
write $raw
.endc
.end
