Blare behavioural closed loop
* ---------------------------------------------------------------------------
* loop_behavioural.sp   Behavioural loop around the co-simulated logic
* ---------------------------------------------------------------------------
* Run from a folder that holds blare_cosim.vvp and loop_behavioural_standin.so.

.options method=trap
.param vdd=0.7

* ---------------------------------------------------------------------------
* Co-simulation models
* ---------------------------------------------------------------------------
* The logic answers 100 ps after CKR, like the synthesised block. The second
* d_cosim instance needs its own irreversible number, or ngspice crashes.
.model logic_model d_cosim simulation="ivlng" delay=100p
+ sim_args=["blare_cosim.vvp" "+loop_enable=1" "+divider_select=2" "+coarse=16"
+ "+medium=128" "+fine_start=2097152" "+kp=17920" "+ki=210" "+medium_step=1310720"
+ "+offset=5" "+lock_cycles=64"]
.model standin_model d_cosim simulation="./loop_behavioural_standin.so" delay=1p
+ irreversible=2

* ---------------------------------------------------------------------------
* Bridges
* ---------------------------------------------------------------------------
.model to_analog dac_bridge out_low=0 out_high=0.7 out_undef=0.35
+ t_rise=10p t_fall=10p input_load=1f
.model to_digital adc_bridge in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p

* ---------------------------------------------------------------------------
* Reference, logic clock and reset
* ---------------------------------------------------------------------------
* REF starts 1 ps late to match the stand-in's output delay on FB, so their
* crossings compare directly. CKR_N follows REF by 30 ps, as through the
* reference buffer and the kit inverter.
VREF   REF     0 PULSE(0 {vdd} 801p 10p 10p 1590p 3200p)
VCKR   CKR_N   0 PULSE(0 {vdd} 831p 10p 10p 1590p 3200p)
VRESET RESET_N 0 PWL(0 0 200p 0 240p {vdd})

* ---------------------------------------------------------------------------
* Logic
* ---------------------------------------------------------------------------
* The stand-in divider has no wrap count, so WRAP0 to WRAP3 are tied to
* ground. The loop runs from its presets, which never read them.
ASENSE
+ [CKR_N SIGN_N Q0_N Q1_N Q2_N Q3_N Q4_N Q5_N Q6_N Q7_N Q8_N Q9_N Q10_N Q11_N Q12_N
+ Q13_N Q14_N Q15_N LAP0_N LAP1_N LAP2_N DONE_N PH0_N PH1_N PH2_N PH3_N PH4_N
+ 0 0 0 0 RESET_N]
+ [d_CKR_N d_SIGN_N d_Q0_N d_Q1_N d_Q2_N d_Q3_N d_Q4_N d_Q5_N d_Q6_N d_Q7_N d_Q8_N
+ d_Q9_N d_Q10_N d_Q11_N d_Q12_N d_Q13_N d_Q14_N d_Q15_N d_LAP0_N d_LAP1_N d_LAP2_N
+ d_DONE_N d_PH0_N d_PH1_N d_PH2_N d_PH3_N d_PH4_N d_WRAP0_N d_WRAP1_N d_WRAP2_N
+ d_WRAP3_N d_RESET_N]
+ to_digital
ALOGIC
+ [d_CKR_N d_SIGN_N d_Q0_N d_Q1_N d_Q2_N d_Q3_N d_Q4_N d_Q5_N d_Q6_N d_Q7_N d_Q8_N
+ d_Q9_N d_Q10_N d_Q11_N d_Q12_N d_Q13_N d_Q14_N d_Q15_N d_LAP0_N d_LAP1_N d_LAP2_N
+ d_DONE_N d_PH0_N d_PH1_N d_PH2_N d_PH3_N d_PH4_N d_WRAP0_N d_WRAP1_N d_WRAP2_N
+ d_WRAP3_N d_RESET_N]
+ [d_EN_N d_C0_N d_C1_N d_C2_N d_C3_N d_C4_N d_M0_N d_M1_N d_M2_N d_M3_N d_M4_N d_M5_N
+ d_M6_N d_M7_N d_F0_N d_F1_N d_F2_N d_F3_N d_F4_N d_F5_N d_F6_N d_F7_N d_F8_N d_F9_N
+ d_F10_N d_F11_N d_F12_N d_F13_N d_F14_N d_F15_N d_F16_N d_F17_N d_F18_N d_F19_N
+ d_F20_N d_F21_N d_F22_N d_F23_N d_F24_N d_F25_N d_F26_N d_F27_N d_F28_N d_F29_N
+ d_F30_N d_F31_N d_F32_N d_F33_N d_F34_N d_F35_N d_F36_N d_F37_N d_F38_N d_F39_N
+ d_F40_N d_F41_N d_F42_N d_F43_N d_F44_N d_F45_N d_F46_N d_F47_N d_F48_N d_F49_N
+ d_F50_N d_F51_N d_F52_N d_F53_N d_F54_N d_F55_N d_F56_N d_F57_N d_F58_N d_F59_N
+ d_F60_N d_F61_N d_F62_N d_F63_N d_S0_N d_S1_N d_S2_N d_RSTB_N d_LOCK d_LOL d_CODE0
+ d_CODE1 d_CODE2 d_CODE3 d_CODE4 d_CODE5 d_CODE6 d_CODE7 d_FINE0 d_FINE1 d_FINE2
+ d_FINE3 d_FINE4 d_FINE5 d_FINE6 d_CLASS0 d_CLASS1 d_RAIL]
+ logic_model
ADRIVE
+ [d_EN_N d_C0_N d_C1_N d_C2_N d_C3_N d_C4_N d_M0_N d_M1_N d_M2_N d_M3_N d_M4_N d_M5_N
+ d_M6_N d_M7_N d_F0_N d_F1_N d_F2_N d_F3_N d_F4_N d_F5_N d_F6_N d_F7_N d_F8_N d_F9_N
+ d_F10_N d_F11_N d_F12_N d_F13_N d_F14_N d_F15_N d_F16_N d_F17_N d_F18_N d_F19_N
+ d_F20_N d_F21_N d_F22_N d_F23_N d_F24_N d_F25_N d_F26_N d_F27_N d_F28_N d_F29_N
+ d_F30_N d_F31_N d_F32_N d_F33_N d_F34_N d_F35_N d_F36_N d_F37_N d_F38_N d_F39_N
+ d_F40_N d_F41_N d_F42_N d_F43_N d_F44_N d_F45_N d_F46_N d_F47_N d_F48_N d_F49_N
+ d_F50_N d_F51_N d_F52_N d_F53_N d_F54_N d_F55_N d_F56_N d_F57_N d_F58_N d_F59_N
+ d_F60_N d_F61_N d_F62_N d_F63_N d_S0_N d_S1_N d_S2_N d_RSTB_N d_LOCK d_LOL d_CODE0
+ d_CODE1 d_CODE2 d_CODE3 d_CODE4 d_CODE5 d_CODE6 d_CODE7 d_FINE0 d_FINE1 d_FINE2
+ d_FINE3 d_FINE4 d_FINE5 d_FINE6 d_CLASS0 d_CLASS1 d_RAIL]
+ [EN_N C0_N C1_N C2_N C3_N C4_N M0_N M1_N M2_N M3_N M4_N M5_N M6_N M7_N F0_N F1_N F2_N
+ F3_N F4_N F5_N F6_N F7_N F8_N F9_N F10_N F11_N F12_N F13_N F14_N F15_N F16_N F17_N
+ F18_N F19_N F20_N F21_N F22_N F23_N F24_N F25_N F26_N F27_N F28_N F29_N F30_N F31_N
+ F32_N F33_N F34_N F35_N F36_N F37_N F38_N F39_N F40_N F41_N F42_N F43_N F44_N F45_N
+ F46_N F47_N F48_N F49_N F50_N F51_N F52_N F53_N F54_N F55_N F56_N F57_N F58_N F59_N
+ F60_N F61_N F62_N F63_N S0_N S1_N S2_N RSTB_N LOCK LOL CODE0 CODE1 CODE2 CODE3 CODE4
+ CODE5 CODE6 CODE7 FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 CLASS0 CLASS1 RAIL]
+ to_analog

* ---------------------------------------------------------------------------
* Stand-ins for the DCO, divider, retime and TDC
* ---------------------------------------------------------------------------
ABANK
+ [EN_N C0_N C1_N C2_N C3_N C4_N M0_N M1_N M2_N M3_N M4_N M5_N M6_N M7_N F0_N F1_N F2_N
+ F3_N F4_N F5_N F6_N F7_N F8_N F9_N F10_N F11_N F12_N F13_N F14_N F15_N F16_N F17_N
+ F18_N F19_N F20_N F21_N F22_N F23_N F24_N F25_N F26_N F27_N F28_N F29_N F30_N F31_N
+ F32_N F33_N F34_N F35_N F36_N F37_N F38_N F39_N F40_N F41_N F42_N F43_N F44_N F45_N
+ F46_N F47_N F48_N F49_N F50_N F51_N F52_N F53_N F54_N F55_N F56_N F57_N F58_N F59_N
+ F60_N F61_N F62_N F63_N S0_N S1_N S2_N RSTB_N]
+ [s_EN_N s_C0_N s_C1_N s_C2_N s_C3_N s_C4_N s_M0_N s_M1_N s_M2_N s_M3_N s_M4_N s_M5_N
+ s_M6_N s_M7_N s_F0_N s_F1_N s_F2_N s_F3_N s_F4_N s_F5_N s_F6_N s_F7_N s_F8_N s_F9_N
+ s_F10_N s_F11_N s_F12_N s_F13_N s_F14_N s_F15_N s_F16_N s_F17_N s_F18_N s_F19_N
+ s_F20_N s_F21_N s_F22_N s_F23_N s_F24_N s_F25_N s_F26_N s_F27_N s_F28_N s_F29_N
+ s_F30_N s_F31_N s_F32_N s_F33_N s_F34_N s_F35_N s_F36_N s_F37_N s_F38_N s_F39_N
+ s_F40_N s_F41_N s_F42_N s_F43_N s_F44_N s_F45_N s_F46_N s_F47_N s_F48_N s_F49_N
+ s_F50_N s_F51_N s_F52_N s_F53_N s_F54_N s_F55_N s_F56_N s_F57_N s_F58_N s_F59_N
+ s_F60_N s_F61_N s_F62_N s_F63_N s_S0_N s_S1_N s_S2_N s_RSTB_N]
+ to_digital
ASTANDIN
+ [s_EN_N s_C0_N s_C1_N s_C2_N s_C3_N s_C4_N s_M0_N s_M1_N s_M2_N s_M3_N s_M4_N s_M5_N
+ s_M6_N s_M7_N s_F0_N s_F1_N s_F2_N s_F3_N s_F4_N s_F5_N s_F6_N s_F7_N s_F8_N s_F9_N
+ s_F10_N s_F11_N s_F12_N s_F13_N s_F14_N s_F15_N s_F16_N s_F17_N s_F18_N s_F19_N
+ s_F20_N s_F21_N s_F22_N s_F23_N s_F24_N s_F25_N s_F26_N s_F27_N s_F28_N s_F29_N
+ s_F30_N s_F31_N s_F32_N s_F33_N s_F34_N s_F35_N s_F36_N s_F37_N s_F38_N s_F39_N
+ s_F40_N s_F41_N s_F42_N s_F43_N s_F44_N s_F45_N s_F46_N s_F47_N s_F48_N s_F49_N
+ s_F50_N s_F51_N s_F52_N s_F53_N s_F54_N s_F55_N s_F56_N s_F57_N s_F58_N s_F59_N
+ s_F60_N s_F61_N s_F62_N s_F63_N s_S0_N s_S1_N s_S2_N s_RSTB_N]
+ [s_SIGN_N s_Q0_N s_Q1_N s_Q2_N s_Q3_N s_Q4_N s_Q5_N s_Q6_N s_Q7_N s_Q8_N s_Q9_N
+ s_Q10_N s_Q11_N s_Q12_N s_Q13_N s_Q14_N s_Q15_N s_LAP0_N s_LAP1_N s_LAP2_N s_DONE_N
+ s_PH0_N s_PH1_N s_PH2_N s_PH3_N s_PH4_N s_FB]
+ standin_model
ASTANDOUT
+ [s_SIGN_N s_Q0_N s_Q1_N s_Q2_N s_Q3_N s_Q4_N s_Q5_N s_Q6_N s_Q7_N s_Q8_N s_Q9_N
+ s_Q10_N s_Q11_N s_Q12_N s_Q13_N s_Q14_N s_Q15_N s_LAP0_N s_LAP1_N s_LAP2_N s_DONE_N
+ s_PH0_N s_PH1_N s_PH2_N s_PH3_N s_PH4_N s_FB]
+ [SIGN_N Q0_N Q1_N Q2_N Q3_N Q4_N Q5_N Q6_N Q7_N Q8_N Q9_N Q10_N Q11_N Q12_N Q13_N
+ Q14_N Q15_N LAP0_N LAP1_N LAP2_N DONE_N PH0_N PH1_N PH2_N PH3_N PH4_N FB]
+ to_analog

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
.save v(REF) v(FB) v(LOCK) v(LOL) v(CODE0) v(CODE1) v(CODE2) v(CODE3) v(CODE4) v(CODE5) v(CODE6) v(CODE7) v(FINE0) v(FINE1) v(FINE2) v(FINE3) v(FINE4) v(FINE5) v(FINE6) v(CLASS0) v(CLASS1) v(RAIL)
.tran 4p 480n 0 4p

.control
run
* Event-driven steps can lie closer than the default six digits resolve.
set numdgt=15
wrdata loop_behavioural.dat v(REF) v(FB) v(LOCK) v(LOL) v(CODE0) v(CODE1) v(CODE2) v(CODE3) v(CODE4) v(CODE5) v(CODE6) v(CODE7) v(FINE0) v(FINE1) v(FINE2) v(FINE3) v(FINE4) v(FINE5) v(FINE6) v(CLASS0) v(CLASS1) v(RAIL)
.endc

.end
