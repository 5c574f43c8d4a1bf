* ---------------------------------------------------------------------------
* tdc.spice   Bipolar pulse-shrinking TDC, 16 stages a lap
* ---------------------------------------------------------------------------

.subckt tdc REF FB RST RSTN SIGN Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ LAP0 LAP1 LAP2 DONE VDD VSS

* sign and offset pulse
Xarbiter REF FB RST RSTN a b SIGN VDD VSS tdc_arbiter
Xpulse   a b p  VDD VSS tdc_pulse

* shrinking line
* Stages 7 and 15 are coupling stages, so RST clears a latched ring from two
* points within half a lap. Stage 15 also takes the injected pulse.
Xstage0   s15  m0   s0   VDD VSS tdc_stage
Xstage1   s0   m1   s1   VDD VSS tdc_stage
Xstage2   s1   m2   s2   VDD VSS tdc_stage
Xstage3   s2   m3   s3   VDD VSS tdc_stage
Xstage4   s3   m4   s4   VDD VSS tdc_stage
Xstage5   s4   m5   s5   VDD VSS tdc_stage
Xstage6   s5   m6   s6   VDD VSS tdc_stage
Xclear7   s6   VSS  RST  m7   s7   VDD VSS tdc_coupling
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
* to clock the lap counter at the fast corner. Sampler 2 holding clears it
* too, so a runt at stage 3 that clears sampler 1 cannot leave it set alone.
Xsample0   s0   m3   qb2  RSTN Q0   qb0  VDD VSS tdc_sampler
Xsample1   s1   m3   VDD  RSTN Q1   qb1  VDD VSS tdc_sampler
Xsample2   s2   m4   VDD  RSTN Q2   qb2  VDD VSS tdc_sampler
Xsample3   s3   m5   VDD  RSTN Q3   qb3  VDD VSS tdc_sampler
Xsample4   s4   m6   VDD  RSTN Q4   qb4  VDD VSS tdc_sampler
Xsample5   s5   m7   VDD  RSTN Q5   qb5  VDD VSS tdc_sampler
Xsample6   s6   m8   VDD  RSTN Q6   qb6  VDD VSS tdc_sampler
Xsample7   s7   m9   VDD  RSTN Q7   qb7  VDD VSS tdc_sampler
Xsample8   s8   m10  VDD  RSTN Q8   qb8  VDD VSS tdc_sampler
Xsample9   s9   m11  VDD  RSTN Q9   qb9  VDD VSS tdc_sampler
Xsample10  s10  m12  VDD  RSTN Q10  qb10 VDD VSS tdc_sampler
Xsample11  s11  m13  VDD  RSTN Q11  qb11 VDD VSS tdc_sampler
Xsample12  s12  m14  VDD  RSTN Q12  qb12 VDD VSS tdc_sampler
Xsample13  s13  m15  VDD  RSTN Q13  qb13 VDD VSS tdc_sampler
Xsample14  s14  m0   VDD  RSTN Q14  qb14 VDD VSS tdc_sampler
Xsample15  s15  m1   VDD  RSTN Q15  qb15 VDD VSS tdc_sampler

* lap counter, reset to 7 so the first pass of stage 0 reads 0
Xlap0 Q0     RST lapb0 LAP0 VDD VSS tdc_count
Xlap1 lapb0  RST lapb1 LAP1 VDD VSS tdc_count
Xlap2 lapb1  RST lapb2 LAP2 VDD VSS tdc_count

Xdone LAP0 LAP1 LAP2 DONE VDD VSS tdc_done
.ends tdc
