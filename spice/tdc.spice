* ---------------------------------------------------------------------------
* tdc.spice   Bipolar pulse-shrinking TDC, 16 stages a lap
* ---------------------------------------------------------------------------

.subckt tdc REF FB RST SIGN Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ LAP0 LAP1 LAP2 DONE VDD VSS

* sign and offset pulse
* Q9 sets both edge latches, so an input pulse never outlasts about 66 LSB
* and cannot close on itself round the lap.
Xarbiter REF FB RST Q9 a b SIGN VDD VSS tdc_arbiter
Xpulse   a b p  VDD VSS tdc_pulse

* shrinking line, stage 15 holds the coupling gate
Xstage0   s15  m0   s0   VDD VSS tdc_stage
Xstage1   s0   m1   s1   VDD VSS tdc_stage
Xstage2   s1   m2   s2   VDD VSS tdc_stage
Xstage3   s2   m3   s3   VDD VSS tdc_stage
Xstage4   s3   m4   s4   VDD VSS tdc_stage
Xstage5   s4   m5   s5   VDD VSS tdc_stage
Xstage6   s5   m6   s6   VDD VSS tdc_stage
Xstage7   s6   m7   s7   VDD VSS tdc_stage
Xstage8   s7   m8   s8   VDD VSS tdc_stage
Xstage9   s8   m9   s9   VDD VSS tdc_stage
Xstage10  s9   m10  s10  VDD VSS tdc_stage
Xstage11  s10  m11  s11  VDD VSS tdc_stage
Xstage12  s11  m12  s12  VDD VSS tdc_stage
Xstage13  s12  m13  s13  VDD VSS tdc_stage
Xstage14  s13  m14  s14  VDD VSS tdc_stage
Xcouple   s14  p    RST  m15  s15  VDD VSS tdc_coupling

* samplers, each cleared when the pulse reaches two stages on
* Sampler 0 clears one stage later, so that its output stays high long enough
* to clock the lap counter at the fast corner.
Xsample0   s0   m3   RST Q0   VDD VSS tdc_sampler
Xsample1   s1   m3   RST Q1   VDD VSS tdc_sampler
Xsample2   s2   m4   RST Q2   VDD VSS tdc_sampler
Xsample3   s3   m5   RST Q3   VDD VSS tdc_sampler
Xsample4   s4   m6   RST Q4   VDD VSS tdc_sampler
Xsample5   s5   m7   RST Q5   VDD VSS tdc_sampler
Xsample6   s6   m8   RST Q6   VDD VSS tdc_sampler
Xsample7   s7   m9   RST Q7   VDD VSS tdc_sampler
Xsample8   s8   m10  RST Q8   VDD VSS tdc_sampler
Xsample9   s9   m11  RST Q9   VDD VSS tdc_sampler
Xsample10  s10  m12  RST Q10  VDD VSS tdc_sampler
Xsample11  s11  m13  RST Q11  VDD VSS tdc_sampler
Xsample12  s12  m14  RST Q12  VDD VSS tdc_sampler
Xsample13  s13  m15  RST Q13  VDD VSS tdc_sampler
Xsample14  s14  m0   RST Q14  VDD VSS tdc_sampler
Xsample15  s15  m1   RST Q15  VDD VSS tdc_sampler

* lap counter, reset to 7 so the first pass of stage 0 reads 0
Xlap0 Q0     RST lapb0 LAP0 VDD VSS tdc_count
Xlap1 lapb0  RST lapb1 LAP1 VDD VSS tdc_count
Xlap2 lapb1  RST lapb2 LAP2 VDD VSS tdc_count

Xdone LAP0 LAP1 LAP2 DONE VDD VSS tdc_done
.ends tdc
