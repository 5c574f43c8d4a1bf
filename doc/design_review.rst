==========================
Blare design review record
==========================

1 Findings
==========

The plan was reviewed before any circuit was designed, by reviewers who worked concrete cases through it at the worst corner. A second review of the plan and the specification followed, found by reading alone. Each finding below gives the failing case, its severity, the fix taken into the design, the test or run that covers it and its status in this build. A status of open means the covering part is not built yet, and the item stands on the pending list.

.. list-table:: Review findings
   :header-rows: 1
   :widths: 5 8 32 30 17 8

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - R1
     - critical
     - The band search counted FB over 32 reference cycles, so one count is 3.1 % of frequency. The search can end 13 medium steps off and the TDC saturates before the gains are measured.
     - The divider reports PH, its DCO-cycle count captured at the first CKV edge after each REF edge, so a 32-cycle window resolves 1/(32 N).
     - Sequencer case at N = 14 and 18 with slow and fast model parameters, rows lock_time.
     - open (sequencer)
   * - R2
     - critical
     - After the search the divider phase is arbitrary, so most cold starts see no in-range code and the gain g cannot be measured.
     - The divider restarts from a REF-retimed strobe, the loop closes at a low default gain, and g and r are measured in closed loop.
     - Sequencer case with 16 seeded divider phases, rows bandwidth and lock_time.
     - open (sequencer)
   * - R3
     - critical
     - A recirculating pulse longer than its lap latches the ring, so only about 46 of 128 codes could convert.
     - 48 codes in three laps of 16 stages. A stage delays about six LSB and shrinks one, and LAP reaching 3 or DONE low saturates the code with the arbiter's sign.
     - tdc bench ramp past full scale at every corner (figure saturation_ok), row tdc_step.
     - covered
   * - R4
     - critical
     - A 3:1 coarse bank cannot cover the 1.96 PVT spread, the capacitor spread and the output span, so the search ends on code 0 or 31.
     - The coarse bank covers at least 4:1 with the medium bank at mid code.
     - Rows dco_fmin and dco_fmax at -40 and 125 C at every corner.
     - covered
   * - R5
     - critical
     - A medium bank of +-15 % cannot follow the temperature drift, so the loop slips near 103 C at ff, N = 14.
     - 8-bit medium bank spanning at least +-20 % at the largest capacitance, search keeps the better of coarse codes c and c + 1.
     - Rows ramp_slips, ramp_lol and ramp_phase_error at both supply ends.
     - open (model)
   * - R6
     - major
     - Fixed medium capacitors span far more at slow, so r can reach 52 and each carry bounces back.
     - The fine bank spans at least 2.5 medium steps at every corner, r stays between about 18 and 26 and is re-estimated after each carry.
     - Row ramp_phase_error at slow, model test of a carry with a 10 % error in r. The dco bench prints r at every corner.
     - open (model)
   * - R7
     - major
     - Kp g = 0.1 with the 1.5-cycle latency gives 7.9 MHz and 1.5 dB peaking, at the edge of the limit.
     - Kp g = 0.07 and Ki g = (Kp g)^2/6.
     - Rows bandwidth and peaking, model test against the analytic response. The lock bench sets its gains by this rule.
     - open (model)
   * - R8
     - major
     - In a sign-magnitude TDC the zero code is two LSB wide, so its DNL is +1 before mismatch.
     - Mid-tread code with an integer offset register and an offset pulse half an LSB off a code edge (see S4), fins sized for 0.15 LSB sigma.
     - tdc bench ramp with codes on both sides of zero (row tdc_dnl_nominal), row tdc_dnl_mismatch.
     - covered for the nominal curve, open for mismatch (tdc_mismatch bench)
   * - R9
     - major
     - A conversion at the reference rate lasts 3.2 ns, so the planned TDC minutes buy less than one conversion a code.
     - Conversions spaced 1.5 ns apart, at most 300 to a worker, the model takes only gain, offset and range from a short ramp.
     - Each bench prints its CPU time (cpu_s), and the CI run lists them.
     - covered
   * - S1
     - major
     - At slow with N = 18 the medium binary search tries code 192 and drives the DCO to 8 or 9 GHz, beyond the divider's 7.3 GHz. The divider drops edges, the count reads low and the search climbs to 255.
     - The medium search is limited to 32 codes either side of mid, which covers a coarse step and stays under 7 GHz. The model's divider must miscount above its simulated limit.
     - Sequencer case at slow, N = 18, with a model divider limit.
     - open (sequencer)
   * - S2
     - major
     - The offset register is subtracted before the sign, so a register error gives a dead band whose sign imbalance points either way. A trim steered by sign balance runs away in one of the two cases without a loss-of-lock flag.
     - The register is set from the smallest raw code seen while the phase is swept through zero, regardless of sign. The model's TDC curve gets a temperature axis.
     - Offset-trim case in the logic bench and ramp rows with a temperature-dependent TDC curve.
     - open (offset trim)
   * - S3
     - major
     - PH is captured just after REF while an FB count would be sampled on CKR, so a frequency reading can be off by N cycles (2.6 % at N = 16) in about one start phase in six.
     - The divider counts its own wraps and captures that count with PH on the same CKV edge, and both reach the logic as one word.
     - Sequencer case with the DCO 0.5 % fast over every start phase.
     - open (sequencer, divider wrap count)
   * - S4
     - major
     - A mid-rise code with a 6.5 LSB offset makes codes +1/2 and -1/2 half an LSB wide, so the small-signal gain in lock is 1.7 to 1.9 times the mean slope and the bandwidth reaches 8 to 9 MHz.
     - The decoder forms the mid-tread code sign (raw - offset) with an integer offset register, so the zero code and its neighbours are one LSB wide.
     - Decoder cases in the logic tests, tdc bench DNL across zero. Bandwidth measured with a small signal and noise present is for the model bench.
     - fixed in the decoder, bandwidth check open (model)
