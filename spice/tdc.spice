* ---------------------------------------------------------------------------
* tdc.spice   Bipolar pulse-shrinking TDC, 16 stages a lap
* ---------------------------------------------------------------------------

.subckt tdc REF FB RST RSTN T0 T1 T2 T3 T4 T5 SIGN Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13
+ Q14 Q15 LAPA1 LAPA2 LAPB1 LAPB2 DONE VDD VSS

* sign and offset pulse
Xarbiter REF FB RST RSTN a b SIGN VDD VSS tdc_arbiter
Xpulse   a b p trim VDD VSS tdc_pulse

* offset trim, six equal units on the second node of the offset delay
Xtrim0 T0 trim VDD VSS tdc_trim
Xtrim1 T1 trim VDD VSS tdc_trim
Xtrim2 T2 trim VDD VSS tdc_trim
Xtrim3 T3 trim VDD VSS tdc_trim
Xtrim4 T4 trim VDD VSS tdc_trim
Xtrim5 T5 trim VDD VSS tdc_trim

* shrinking line
* Stages 0 and 8 are coupling stages, so RST clears a latched ring from two
* points half a lap apart. Stage 0 also takes the offset pulse.
Xstage0   s15  p    RST  m0   s0   VDD VSS tdc_coupling
Xstage1   s0   m1   s1   VDD VSS tdc_stage
Xstage2   s1   m2   s2   VDD VSS tdc_stage
Xstage3   s2   m3   s3   VDD VSS tdc_stage
Xstage4   s3   m4   s4   VDD VSS tdc_stage
Xstage5   s4   m5   s5   VDD VSS tdc_stage
Xstage6   s5   m6   s6   VDD VSS tdc_stage
Xstage7   s6   m7   s7   VDD VSS tdc_stage
Xstage8   s7   VSS  RST  m8   s8   VDD VSS tdc_coupling
Xstage9   s8   m9   s9   VDD VSS tdc_stage
Xstage10  s9   m10  s10  VDD VSS tdc_stage
Xstage11  s10  m11  s11  VDD VSS tdc_stage
Xstage12  s11  m12  s12  VDD VSS tdc_stage
Xstage13  s12  m13  s13  VDD VSS tdc_stage
Xstage14  s13  m14  s14  VDD VSS tdc_stage
Xstage15  s14  m15  s15  VDD VSS tdc_stage

* samplers, one a stage, each a one-shot that no neighbour clears
* The level output of stage 4 is DONE. The others are left open so that every
* line node carries the same load.
Xsample0   s0   ck0   level0   VDD VSS tdc_sampler
Xsample1   s1   ck1   level1   VDD VSS tdc_sampler
Xsample2   s2   ck2   level2   VDD VSS tdc_sampler
Xsample3   s3   ck3   level3   VDD VSS tdc_sampler
Xsample4   s4   ck4   DONE     VDD VSS tdc_sampler
Xsample5   s5   ck5   level5   VDD VSS tdc_sampler
Xsample6   s6   ck6   level6   VDD VSS tdc_sampler
Xsample7   s7   ck7   level7   VDD VSS tdc_sampler
Xsample8   s8   ck8   level8   VDD VSS tdc_sampler
Xsample9   s9   ck9   level9   VDD VSS tdc_sampler
Xsample10  s10  ck10  level10  VDD VSS tdc_sampler
Xsample11  s11  ck11  level11  VDD VSS tdc_sampler
Xsample12  s12  ck12  level12  VDD VSS tdc_sampler
Xsample13  s13  ck13  level13  VDD VSS tdc_sampler
Xsample14  s14  ck14  level14  VDD VSS tdc_sampler
Xsample15  s15  ck15  level15  VDD VSS tdc_sampler

* toggle flops, the parity of the passes of each stage
Xflop0   ck0   RST  qb0   Q0   VDD VSS tdc_count
Xflop1   ck1   RST  qb1   Q1   VDD VSS tdc_count
Xflop2   ck2   RST  qb2   Q2   VDD VSS tdc_count
Xflop3   ck3   RST  qb3   Q3   VDD VSS tdc_count
Xflop4   ck4   RST  qb4   Q4   VDD VSS tdc_count
Xflop5   ck5   RST  qb5   Q5   VDD VSS tdc_count
Xflop6   ck6   RST  qb6   Q6   VDD VSS tdc_count
Xflop7   ck7   RST  qb7   Q7   VDD VSS tdc_count
Xflop8   ck8   RST  qb8   Q8   VDD VSS tdc_count
Xflop9   ck9   RST  qb9   Q9   VDD VSS tdc_count
Xflop10  ck10  RST  qb10  Q10  VDD VSS tdc_count
Xflop11  ck11  RST  qb11  Q11  VDD VSS tdc_count
Xflop12  ck12  RST  qb12  Q12  VDD VSS tdc_count
Xflop13  ck13  RST  qb13  Q13  VDD VSS tdc_count
Xflop14  ck14  RST  qb14  Q14  VDD VSS tdc_count
Xflop15  ck15  RST  qb15  Q15  VDD VSS tdc_count

* lap counters from flops 0 and 8, reset to 7 so the first pass reads 0
Xlapa1 qb0    RST  lapa1b LAPA1 VDD VSS tdc_count
Xlapa2 lapa1b RST  lapa2b LAPA2 VDD VSS tdc_count
Xlapb1 qb8    RST  lapb1b LAPB1 VDD VSS tdc_count
Xlapb2 lapb1b RST  lapb2b LAPB2 VDD VSS tdc_count
.ends tdc
