* Behavioural divider of the settle bench against pulse clock and reference
VCK  CKP  0 PULSE(0 0.7 0.1n 15p 15p 85p 200p)
VREF REF  0 PULSE(0 0.7 0.53n 40p 40p 1.56n 3.4n)
VRST RSTB 0 PWL(0 0 2.2n 0 2.24n 0.7)

* divider

CTC TC 0 1f
.model ph_out dac_bridge out_low=0 out_high=0.7 out_undef=0.35 t_rise=5p t_fall=5p input_load=1f
APH [d_PH0 d_PH1 d_PH2 d_PH3 d_PH4] [PH0 PH1 PH2 PH3 PH4] ph_out

.tran 1p 25n 0 1p
.control
run
set numdgt=12
wrdata settle_divider.dat v(CKP) v(REF) v(RSTB) v(TC) v(PH0) v(PH1) v(PH2) v(PH3) v(PH4)
.endc
.end
