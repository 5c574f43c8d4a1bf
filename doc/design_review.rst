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
     - fixed: the sequencer measures frequency from PH and the divider's wrap count over 32-cycle windows; cocotb cases at N = 14 to 18 and the logic bench's cold starts with the plants fitted at typical, slow and fast end within one medium step; row lock_time met in the model at every corner and supply end (results record)
   * - R2
     - critical
     - After the search the divider phase is arbitrary, so most cold starts see no in-range code and the gain g cannot be measured.
     - The divider restarts from a REF-retimed strobe, the loop closes at a low default gain, and g and r are measured in closed loop.
     - Sequencer case with 16 seeded divider phases, rows bandwidth and lock_time.
     - fixed: the divider restarts from a REF-retimed strobe, its first FB within 0.41 DCO periods of REF at every corner (doc/notes/divider-wrap-and-restart.md); cocotb case with 16 seeded divider phases; row lock_time met
   * - R3
     - critical
     - A recirculating pulse longer than its lap latches the ring, so only about 46 of 128 codes could convert.
     - 48 codes in three laps of 16 stages. A stage delays about six LSB and shrinks one, and LAP reaching 3 or DONE low saturates the code with the arbiter's sign.
     - tdc bench ramp past full scale to +-1.5 ns at every corner: every capture past full scale saturated with the arbiter's sign, or the bench fails. Row tdc_step.
     - fixed; shown at typical, slow and fast by the tdc bench in CI, and at slow-cold outside CI (doc/notes)
   * - R4
     - critical
     - A 3:1 coarse bank cannot cover the 1.96 PVT spread, the capacitor spread and the output span, so the search ends on code 0 or 31.
     - The coarse bank covers at least 4:1 with the medium bank at mid code.
     - Rows dco_fmin and dco_fmax at -40 and 125 C at every corner, and the crossing runs outside CI.
     - rows met at every corner in CI; the crossing runs are open (pending corner_crossings)
   * - R5
     - critical
     - A medium bank of +-15 % cannot follow the temperature drift, so the loop slips near 103 C at ff, N = 14.
     - 8-bit medium bank spanning at least +-20 % at the largest capacitance, search keeps the better of coarse codes c and c + 1.
     - Rows ramp_slips, ramp_lol and ramp_phase_error at both supply ends.
     - run: the ramp rows run in the model at both supply ends of every corner; ramp_phase_error and ramp_lol are missed at the binary medium bank's carries (pending, doc/notes/model-ramp-medium-carry.md)
   * - R6
     - major
     - Fixed medium capacitors span far more at slow, so r can reach 52 and each carry bounces back.
     - The fine bank spans at least 2.5 medium steps at every corner, r stays between about 18 and 26 and is re-estimated after each carry.
     - Row ramp_phase_error at slow, model test of a carry with a 10 % error in r. The dco bench prints r at every corner.
     - partly fixed: r is re-estimated after every carry (logic cases with r 10 % low and high); ramp_phase_error is missed at slow, where the binary medium steps differ by more than r's 5 % budget (pending)
   * - R7
     - major
     - Kp g = 0.1 with the 1.5-cycle latency gives 7.9 MHz and 1.5 dB peaking, at the edge of the limit.
     - Kp g = 0.07 and Ki g = (Kp g)^2/6.
     - Rows bandwidth and peaking, model test against the analytic response. The lock bench sets its gains by this rule.
     - fixed in the logic and the model: the gains follow the rule from the measured g; the model's tests compare its bandwidth and peaking with the analytic response; the bandwidth and peaking rows are run in the model and missed at some corners because of the zero-code width (C2, pending)
   * - R8
     - major
     - In a sign-magnitude TDC the zero code is two LSB wide, so its DNL is +1 before mismatch.
     - Mid-tread code with an integer offset register and an offset pulse half an LSB off a code edge (see S4), fins sized for 0.15 LSB sigma.
     - tdc bench ramp with codes on both sides of zero (row tdc_dnl_nominal), row tdc_dnl_mismatch.
     - open: the nominal DNL misses 1 LSB at fast (stretch row tdc_dnl_nominal) and the tdc_mismatch bench is not built
   * - R9
     - major
     - A conversion at the reference rate lasts 3.2 ns, so the planned TDC minutes buy less than one conversion a code.
     - Conversions spaced 1.5 ns apart, at most 300 to a worker, the model takes only gain, offset and range from a short ramp.
     - Each bench prints its CPU time (cpu_s), the CI run lists them, and no single run exceeds 30 minutes.
     - CPU times are printed; conversions now run at the reference period, as the loop runs them, and the tdc bench's CPU time a corner is given in the results record
   * - S1
     - major
     - At slow with N = 18 the medium binary search tries code 192 and drives the DCO to 8 or 9 GHz, beyond the divider's 7.3 GHz. The divider drops edges, the count reads low and the search climbs to 255.
     - The medium search is limited to 32 codes either side of mid, which covers a coarse step and stays under 7 GHz. The model's divider must miscount above its simulated limit.
     - Sequencer case at slow, N = 18, with a model divider limit.
     - fixed: the medium search stays within 32 codes of mid and the coarse search climbs from code 0, so no trial passes the divider's limit; cocotb case with a plant divider that miscounts above 7.3 GHz
   * - S2
     - major
     - The offset register is subtracted before the sign, so a register error gives a dead band whose sign imbalance points either way. A trim steered by sign balance runs away in one of the two cases without a loss-of-lock flag.
     - The register is set from the smallest raw code seen while the phase is swept through zero, regardless of sign. The model's TDC curve gets a temperature axis.
     - Offset-trim case in the logic bench and ramp rows with a temperature-dependent TDC curve.
     - fixed in the logic: the register is set from the smallest raw code over 256 locked cycles and lower codes are classed corrupt (C3); offset-trim cases in the cocotb tests and the logic bench; the model's TDC curve has a temperature axis
   * - S3
     - major
     - PH is captured just after REF while an FB count would be sampled on CKR, so a frequency reading can be off by N cycles (2.6 % at N = 16) in about one start phase in six.
     - The divider counts its own wraps and captures that count with PH on the same CKV edge, and both reach the logic as one word.
     - Sequencer case with the DCO 0.5 % fast over every start phase.
     - fixed: the divider counts its own wraps and captures the count with PH on the same CKV edge (divider bench at three corners); the logic reads both as one word
   * - S4
     - major
     - A mid-rise code with a 6.5 LSB offset makes codes +1/2 and -1/2 half an LSB wide, so the small-signal gain in lock is 1.7 to 1.9 times the mean slope and the bandwidth reaches 8 to 9 MHz.
     - The decoder forms the mid-tread code sign (raw - offset) with an integer offset register, so the zero code and its neighbours are one LSB wide.
     - Decoder cases in the logic tests, tdc bench DNL across zero. Bandwidth measured with a small signal and noise present is for the model bench.
     - fixed in the decoder; the bandwidth measured in the model with noise on is missed at some corners because the trimmed zero code is narrow (C2, pending)


2 Findings of the first-loop review
===================================

The first transistor loop was reviewed as built: its netlists, benches, logic, measurement code and CI. The findings below give the failing case, the fix and its status in this build. The status names the run or test that shows it, and a finding not yet closed stands on the pending list.

.. list-table:: First-loop review findings
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Status
   * - L1
     - critical
     - The lock row could not be met in CI: 24 cycles were run, the figures needed 36 and the lock flag 64 consecutive cycles.
     - The lock window is a register, programmed to 16. The phase step is 20 ps. The deck's cost is cut (L2) and the loop closes four cycles after the start, so settling and the 32-cycle tail run in about 30 CPU-minutes.
     - fixed: the lock bench in CI prints locked, residual_ps and cpu_s (results record)
   * - L2
     - critical
     - The kit pin inverters and the serializer flip-flops, with their parasitic networks, took most of the deck's cost.
     - In the lock deck they are replaced by their input capacitance, hold resistance and delays, measured at the corner against the real cells by benches/lock/pin_loads.py, which also checks each replacement.
     - fixed: cost by part in doc/notes/lock-run-cost.md, 4.7 CPU-s a nanosecond with both replaced
   * - L3
     - critical
     - Keepers whose sources were RST joined RST to ground after a capture that set sampler 9 (LIMIT), so the TDC stuck. The first capture after start had no reset before it.
     - Reset through gates only in the arbiter and the samplers, LIMIT removed, RST held while the logic holds the divider in reset, and the logic ignores the first capture after reset or enable.
     - fixed: tdc bench through refbuf and tdc_reset at every corner, whole-deck lock run, cocotb cases of the first capture; doc/notes/lock-wrong-codes.md corrected
   * - L4
     - critical
     - The decoder accepted any sampler pattern, and DONE low meant both saturated and no conversion.
     - Every capture is classed valid, saturated, no conversion or corrupt; the filter holds on the last two, and every class is counted.
     - fixed: cocotb cases of every class and of the captured sampler words
   * - L5
     - critical
     - A ring latched past full scale left no sampler set, which decoded to a small code of the wrong sign.
     - That word is saturated with the arbiter's sign, and RST clears a latched ring from two points of the lap.
     - fixed: tdc bench to +-1.5 ns at every corner, cocotb case of the latched-ring word
   * - L6
     - major
     - The lock bench printed power from a run that did not lock, and a co-simulation error left frozen outputs and figures.
     - Power is measured over the locked tail only; every simulation log is checked for error lines and for the logic's presets line.
     - fixed: tests/test_simlog.py with planted error lines
   * - L7
     - major
     - The tdc bench did not drive the TDC through the loop's reset path, and invalid conversions stayed in the data.
     - The bench drives refbuf and tdc_reset at the reference period, fails on any invalid conversion inside the range and reports missing codes and its DNL resolution.
     - partly fixed: the DNL resolution of 0.2 LSB over the codes used in lock is not reached (pending tdc_dnl_resolution)
   * - L8
     - major
     - The bench's Python decoder and the RTL disagreed.
     - blare/logic.py is the bit-true copy of the RTL, compared with it in cocotb.
     - fixed: the tdc bench classes every capture with blare/logic.py, and the cocotb benches compare it with the RTL on every captured word
   * - L9
     - major
     - The medium carry chattered on alternating full-scale codes, and r was a fixed preset.
     - The carry is decided on the integrator and a rail flag is added.
     - fixed: the carry is decided on the integrator, r is re-estimated after every carry from the fine-code jump it caused, and the rail flag is set; logic cases of chatter at alternating full scale and of carries with r 10 % wrong
   * - L10
     - major
     - The samplers are static set and clear latches, not the TSPC flops that the specification names.
     - TSPC samplers with a keeper and a gate-only reset.
     - fixed by finding W1: each stage's one-shot clocks a TSPC toggle flop with a keeper, and no sampler is cleared by a neighbour (doc/notes/tdc-toggle-samplers.md)
   * - L11
     - major
     - The offset pulse comes from a device charging a fixed capacitor, so its fraction of an LSB, and the zero-code width, move with the corner.
     - Offset delay from line stages, and the zero-code width in the model.
     - fixed with findings M11 and W2: the offset delay is a copy of four line stages, and a dithered trim of six identical units, set by crossings of code 0, holds code 0 near one LSB in lock; at the trim's reset value the fraction still moves with the corner (tdc bench, code 0 0.93 to 3.17 LSB)
   * - L12
     - major
     - The DCO banks span 36 to 1 in range and the medium bank far more than a coarse step.
     - Fit the model to every medium step and let the ramp rows judge; re-proportion the banks if they fail.
     - open (pending dco_bank_proportions): the medium bank's capacitors are trimmed to binary steps (doc/notes/dco-medium-weights.md) and the model fits every medium bit at three temperatures, but the ramp rows still miss at slow; the bank bias was changed for settling (doc/notes/dco-bank-settling.md)
   * - L13
     - major
     - No result was recorded in the repository.
     - tools/results.py writes doc/results.md from signoff's report, with the commit that it ran on.
     - fixed: doc/results.md
   * - L14
     - major
     - This record called items covered that were not.
     - Criteria restored and statuses made true, and this table added.
     - fixed
   * - L15
     - major
     - The DNL extractor accepts a code that runs backwards inside the ramp.
     - Such a code is an error naming its input, and the bench counts such conversions.
     - fixed: the extractor refuses a code that runs back below the one before it and names its input (tests/test_measure.py, both ends of the ramp); the tdc bench prints backward_codes and fails when one falls inside the span of its DNL
   * - L16
     - minor
     - .ci/run stopped on a missing tool that Debian packages, and did not check the kit or ivlng.
     - Missing tools are installed with apt, and a missing kit or shim fails with a clear message.
     - fixed: .ci/run
   * - L17
     - minor
     - Some measurement tests miss orders and inputs.
     - Add them. The lock-held logic and the TDC bench's slope fit move into blare/measure.py so that they can be tested.
     - fixed: tests/test_measure.py (worst INL of either sign, the farther FB edge first and either order of two candidates, lock_flag_held, fitted_step), tests/test_dco.py (frequency_range out of order, and bank_levels, the code-to-bit levels that the dco and lock benches share)


3 Findings of the review of the changes
=======================================

The changes to the plan after the first loop were reviewed against the specification and the whole plan. The table gives each finding, the fix taken into the design and its status in this build, with the run or test that shows it.

.. list-table:: Findings on the changes after the first loop
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Status
   * - C1
     - critical
     - After the divider restart FB can sit far from REF, the ring latches, and a low closing gain cannot pull in a 0.2 % search residue, so lock takes about 7.4 us.
     - A capture with no sampler set is saturated with the arbiter's sign, the filter is driven from PH while captures are not valid, and the closing step ends on consecutive valid captures.
     - fixed in the logic: the closing step ends on 32 consecutive valid captures within 8 LSB, not 16, because the gain measurement started while the phase still slewed (doc/notes/logic-sequencer-measurement-range.md); cocotb cases with 16 seeded divider phases and a 0.2 % residue, the logic bench's cold starts with the plants fitted at three corners, and row lock_time met in the model at every corner and supply end
   * - C2
     - critical
     - The small-signal TDC gain in lock follows the zero-code width, which moves with corner and temperature and which the gain measurement cannot see.
     - Offset delay from line stages, and the bandwidth and peaking rows measured on the model with its noise sources on.
     - fixed with finding W2: the logic's dithered trim holds code 0 near one LSB, and the model judges both rows with the trim held at code 0 widths of 0.75, 1.0 and 1.25 LSB, four lock points and two seeds; both are met at every corner and supply end in the CI replica of fbe1f0e (3.46 to 7.00 MHz, 0.95 to 1.54 dB)
   * - C3
     - major
     - Every raw code is at least floor(T), so a trim by sign balance cannot choose among three register values.
     - The register is set to the smallest raw code over 256 locked cycles, and lower raw codes are classed corrupt.
     - fixed, and changed by findings M1 and M4: the register is trimmed in the close step from the running minimum and follows the offset in lock, and lower raw codes are classed corrupt only after the trim; offset-trim cases in the cocotb tests and the logic bench
   * - C4
     - major
     - A 40 ps step settles on the slow mode of the loop, so a 55-cycle run does not measure a settled loop.
     - The lock run takes a phase step of about 20 ps.
     - fixed: the lock bench steps 20 ps, settles within 10 ps by cycle 8 and holds the lock flag from cycle 25 (results record); its lock transient plot shows the model's response to the same step
   * - C5
     - major
     - Only the lock run was re-budgeted, and CI would need 10 to 15 CPU-hours.
     - Each simulating bench gets a CPU budget at its measured cost, printed by CI.
     - fixed: every simulating bench prints cpu_s, the CI log lists each run and the sum, and the results record holds each run against its budget; a run over its budget stands on the pending list


4 Findings of the review of the self-calibrating loop
======================================================

The self-calibrating loop was reviewed as landed, with runs of its own: TDC conversions across zero on the typical netlist, cold starts of the model from the registers' reset values, the model's jitter transfer at several lock points, a ramp calibrated hot, and a clean-clone CI run on a busier machine. The table gives each finding with the failing case, the fix taken into the design, the run or test that covers it and its status in this build. Findings M10 to M14 belong to later parts and are open.

.. list-table:: Findings of the review of the self-calibrating loop
   :header-rows: 1
   :widths: 5 8 28 28 16 15

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - M1
     - critical
     - The model and logic benches loaded the fitted offset before every cold start. From the register's reset value of 6 the model's cold start failed at fast (offset pulses 3.6 to 4.8 LSB) and at slow 0.665 V.
     - Until the trim the close step decodes sign·max(raw − m, 1), with m the running minimum raw code, and classes no raw code corrupt. The register takes m once m has held over 64 captures with both signs seen.
     - model bench lock_time_us from reset values at every corner; logic bench cold starts from reset at N = 14, 16 and 18
     - fixed: the logic trims in the close step from the running minimum and classes nothing corrupt before it (cocotb cold starts from register 6 against offset pulses of 3.5 to 10.5 LSB). Until lock a raw code one below the trim steps it down on the same edge, the close step ends on the first capture within 1 LSB of zero, and the g measurement leads the phase out to 16 LSB before its segments (doc/notes/logic-cold-start-slow-g-repeat.md, attempt 1 on lock_time). Every cold start of the model and of the logic bench begins from the reset values; on the six model fits of the CI run of 0a6c51e all 18 starts lock with one g and one r measurement, the worst after 4.54 µs at typical 0.735 V, N = 14 (model bench at typical 0.735 V and slow 0.665 V rerun on this logic: 4.54 and 4.53 µs), and the logic bench gives 0 failures and no known miss. In the CI replica of c9de96f the cold start at fast 0.735 V, N = 14 ended in the close step after this build's DCO and TDC changes, and the close step's bound rose from 511 to 1023 edges; the model bench at fast 0.735 V then locked it in 4.70 µs (doc/notes/model-fast-cold-start-close.md)
   * - M2
     - critical
     - The model's TDC had a sharp V at zero, with code 0 0.12 LSB wide at typical, where the circuit's rounded tip gives 1.98 LSB, and its register one below the tdc bench's at slow and fast.
     - Code 0's two edges and the arbiter's zero are found by bisection on the circuit at each temperature, and the register is set as the logic's trim would set it. A fit with a negative margin fails the bench.
     - model bench prints the fitted zero-code width beside the tdc bench's; test of the fit on a rounded-tip transfer
     - fixed: the model bench fits the rounded tip from 13 to 16 bisected conversions a temperature and prints zero_code_lsb and the fit margin (typical 1.82 LSB against the tdc bench's 1.98); tests/test_model.py fits rounded-tip transfers with known answers. The fit's tip rounding reaches 2 LSB, which fast at 125 °C needs (doc/notes/model-tdc-rounded-tip.md)
   * - M3
     - critical
     - The fine code was floor(I + Kp·code), so a code of ±1 moved the bank by one code or none, and bandwidth and peaking followed where the lock point fell within a fine code (3.2 to 26.3 MHz at slow 0.735 V).
     - The filter keeps its fractional bits, and a first-order sigma-delta modulator at the reference rate drives the fine bank, with the 0 to 64 clip after it, outside its feedback.
     - model bench bandwidth and peaking as the worst over four lock points and two seeds; cocotb cases of the modulator's mean and of both limits
     - fixed in the logic and judged in the model: cocotb cases of the modulator's mean and of both limits; the model prints bandwidth and peaking at four lock points and two seeds with a 1 ps tone. The spread over lock points is gone (1.28 to 1.43 MHz at slow 0.735 V against 0.46 to 8.42 before), but both rows miss at the width of code 0 (pending bandwidth and peaking, finding M11)
   * - M4
     - major
     - A trim made once at 125 °C lost lock on cooling to −40 °C at slow 0.735 V, because the offset pulse moves from 9.85 to 8.81 LSB.
     - In lock the register steps down one code after four lower raw codes within 256 captures with both signs among them, and up one code after four windows in a row whose minimum lies above it.
     - model ramp rows calibrated at −40 °C and at 125 °C, the worse printed; logic case of one runt code in lock
     - fixed, with a change: the step down asks for both signs among the window's conversions rather than among the lower codes, since the present TDC gives lower codes from one side only (doc/notes/logic-trim-rare-lowest-code.md); cocotb cases of runt codes and of a drift followed both ways; the model's ramps run from either end with the noise on. Row ramp_lol misses with one flag at each supply end at slow in the CI run of 6183e77, in ramps calibrated at 125 °C, where a medium carry takes the error beyond the loss bound (pending, finding M10)
   * - M5
     - major
     - The settle bench's behavioural divider carried delays inside the co-simulated Verilog, so a retried SPICE step gave "XSPICE time is behind vtime", and the log check did not flag it.
     - The co-simulated divider has no delay, and its fitted delays sit in XSPICE buffers with explicit delays. The log check flags "behind vtime", "event is in the past" and "impossible delay".
     - settle bench locked at every corner; tests/test_simlog.py with each message
     - fixed: the co-simulated divider has no delay and its fitted delays are XSPICE buffers; tests/test_simlog.py holds each of the three messages, and tests/test_settle_divider.py the divider's delays. The drop of the lock flag at fast in the CI run of 0a6c51e came from the bench, which loaded an offset register one above the lowest raw code of its own deck, so a late raw 3 was classed corrupt four times in 16 captures; the bench now sweeps FB through REF in an open-loop start and loads the smallest raw code seen, as the close step would (doc/notes/settle-fast-offset-register.md). The Newton stops near simultaneous REF and FB edges are cured in the settle deck by a 0.1 fC charge tolerance (doc/notes/settle-time-step.md). Runs of this build, one core each: locked at typical, slow and fast, residual 4.52, 4.77 and 4.02 ps, every capture valid, 1057, 878 and 1221 CPU-s
   * - M6
     - major
     - The inlock model error at slow (40.7 %) came from a DCO about 2 MHz above N·Fref at the probe's start, while the model started exactly at N·Fref.
     - The probe starts from a settled state with its drift held within 0.2 fine code, and the DCO frequency measured in the same deck before the loop closes is given to the model.
     - inlock model_error_pct at every corner
     - fixed: the whole deck starts with the DCO settled, the drift before the loop closes is held to 0.2 fine code, and the model starts at the frequency measured in the same deck. In the CI run of 6183e77 model_error_pct is 8.03 % at slow, 5.65 % at typical and 3.74 % at fast, with drifts of −0.19, −0.12 and −0.03 MHz before the loop closes; in the CI run of 0a6c51e, whose lock bench kept its first correction within fine 20 to 44, slow stopped on the drift check at 0.21 fine code (doc/notes/inlock-dco-start-drift.md)
   * - M7
     - major
     - The logic bench closed around plants written before the medium bank's trim, and its failing-search case ran a 13.6 GHz DCO through a divider that never miscounts.
     - `make plants` regenerates the plants from this build's characterisation and names the commit, and the plant's divider miscounts above its top frequency.
     - logic bench on the regenerated plants
     - fixed: `make plants` regenerates tests/cases/logic_plant_*.json from this build's model characterisation with the commit named in each file, and the failing-search cases include one with every trial above the divider's top frequency
   * - M8
     - minor
     - The measured g carried the TDC's zero-code step and read 8 to 13 % high, and the bench accepted 0.7 to 1.5 of the plant's.
     - g is measured from captures outside code 0, and the bench holds it within 10 %.
     - logic bench; cocotb case on a two-LSB code 0
     - fixed: the g measurement leads the phase away from zero first and counts a segment read across code 0 as not valid; a cocotb case on a two-LSB code 0 holds g within 10 %, and the logic bench holds every locked start to 10 % of its plant's g
   * - M9
     - critical
     - On a slower, busier machine CI took 99 minutes and ended on wall-clock time-outs, because the tdc, tdc_mismatch and model benches each ran three or four simulations on the one core that signoff grants a run.
     - Every bench run starts one simulation at a time, each time-out is three times the bench's CPU budget, and CI prints each run's CPU time against its budget and the total against 5 CPU-hours.
     - .ci/run on a clean clone
     - fixed: no bench run starts a second simulation, every time-out is three times its budget (doc/notes/crossings-parallel-runs.md records a parallel run of the crossings that failed in the same way), and CI prints each run's CPU time against its budget and the total against 5 CPU-hours. The settle deck runs at 3 ps with a 0.1 fC charge tolerance (doc/notes/settle-time-step.md), and the model's supply-end runs skip flicker sections they do not have (doc/notes/model-run-cost.md). `.ci/run` on a clean clone of 6183e77 with an empty HOME took 38 minutes 13 seconds on 8 cores of an otherwise quiet machine and ended SIGNOFF OPEN, with 3.70 CPU-hours of bench time and no run over its budget (largest: lock 1344 of 2400 CPU-s, settle at fast 1185 of 1200). Runs of the same benches made beside other work took 1.3 to 1.9 times as long (lock 2470, inlock 1143 to 1282 CPU-s), so settle at fast has little margin on a busy machine. Reopened by the later changes: the CI replica of c9de96f took 59 minutes 48 seconds and 4.91 CPU-hours, with three runs over budget (settle at typical 1347 and at fast 1611 of 1200 CPU-s, inlock at fast 977 of 900), since the lock bench's closed loop stopped at 3 ps and ran again at 2.5 ps (2384 of 2400 CPU-s) and the dco and model benches measure the medium carries at the lock code (181 to 225 and 451 to 666 CPU-s a run)
   * - M10
     - major
     - The medium bank's bit weights follow on-resistance as well as capacitance, so the carries at slow are 0.82 and 1.30 of the mean step.
     - A bank of identical unit cells, switch and capacitor together, with carries measured at the lock code.
     - dco bench medium steps; model ramp rows
     - open. The dco bench now prints the medium step at every code over 64 codes from the 5 GHz lock code and the worst carry against its unit neighbours (0.71 and 0.80 at slow on the binary bank), and the model sets each medium bit from the circuit's carry into it nearest the lock code. A bank of 255 unit cells was built and run as the third attempt on the ramp rows (doc/notes/dco-medium-unit-cells.md): every carry within 1.3 % of the unit step at every corner and the ramp met at fast and typical in the model, but its open units load each ring node with about 34 fF, so 5 GHz at slow fell outside the medium search at coarse 31 and the model's loop did not lock there. It was not taken (pending dco_bank_proportions)
   * - M11
     - critical
     - Code 0's width is an accident of each corner (1.2 to 3.4 LSB) and sets the loop's gain in lock.
     - Code 0 held near one LSB by a shared offset path with a fractional trim, or a subtracted pseudo-random FB delay; bandwidth and peaking judged over offset fractions.
     - tdc and tdc_mismatch benches print code 0's width; model rows over offset fractions
     - fixed by finding W2: a thermometer trim of six identical units on the shared offset node, dithered by the logic and set by open-loop crossings of code 0, holds code 0 near one LSB in lock, and the model judges bandwidth and peaking over code 0 widths of 0.75 to 1.25 LSB (met at every corner in the CI replica of fbe1f0e)
   * - M12
     - major
     - RST starts 51 to 111 ps after CKR, the logic's whole hold budget, and nothing constrains it.
     - The TDC's sample point and the reset after it enter the flow's constraints as input delays.
     - flow hold slack at slow and fast
     - open, with the flow (pending flow rows)
   * - M13
     - minor
     - The lock deck's pin-load stand-ins were compared with the real cells on one fine-switch gate only.
     - Compare each kind of pin in benches/lock/pin_loads.py.
     - pytest of pin_loads
     - fixed: every kind of output pin (F, C0 to C4, M0 to M7, EN, S, RSTB) is measured on its real load at run time and gets its own fitted replacement, and C4 and M7, whose heavy gates a ramp through the hold resistance cannot follow at slow, keep the kit inverter (doc/notes/lock-pin-kinds.md). Run alone at typical, slow and fast, every kind is within 2 ps and 20 % of the kit inverter; the worst are C3 (14.3 %) and EN (12.5 %) at slow. tests/test_pin_loads.py checks a recorded case at typical with a 3 ps shift and a doubled edge that must fail. The shared replacement had missed C4 by 40 ps and 49 % at typical
   * - M14
     - minor
     - `make lock` on a fresh clone failed at once, because only the README's separate line made the virtual environment.
     - A .venv target that `make lock` and `make test` depend on.
     - `make lock` on a fresh clone
     - open, with the register and C work (pending make_venv)


5 Findings of the review of the calibrated loop
================================================

The calibrated loop was reviewed on the build before the doubled-wire repairs, with a clean-clone CI run on a slower machine, and its proposed repairs were read a second time without simulation. Findings W8 to W12 of that second reading refine W1 and W2. The table gives each finding with the failing case, the fix taken into the design, the run that covers it and its status in this build.

.. list-table:: Findings of the review of the calibrated loop
   :header-rows: 1
   :widths: 5 8 28 28 16 15

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - W1
     - critical
     - The samplers were ratioed set and clear latches, cleared by the line node two stages on. A runt too weak to set sampler k + 1 still cleared sampler k, so the word was empty with DONE high and decoded as saturated, ±48 LSB for an error of 7 to 29 LSB (doubled wires at typical −36.79 ps and at fast −11.42 and −47.20 ps, mismatch seed 1203).
     - Samplers that no neighbour clears: each stage has a one-shot (tdc_sampler) that fires on a runt near the line's own threshold, clears itself from its own clock through its arm node and rearms only once the line node is low, and its full-width clock drives a TSPC toggle flop (tdc_count) with a keeper on QB, so each flop holds the parity of its passes. The line is numbered from the coupling stage that takes the offset pulse. The all-equal word is the end-of-lap code of every lap. W8 to W10 are part of this fix.
     - probe scans of the whole TDC in the tdc bench's deck in 0.2 ps steps with single and doubled wires; tdc and tdc_mismatch benches at typical; lock, settle and inlock runs
     - fixed in the circuit (doc/notes/tdc-toggle-samplers.md): in the scans every conversion was valid and none ran back, with doubled wires at typical (−62.6 to −12.6 ps, raw 13 to 17 and 28 to 33), slow (raw 13 to 18) and fast (raw 15 to 18 and 31 to 35), and the errors that failed before read raw 23 (typical) and raw 14 and 15 (fast). The tdc bench at typical gave no invalid conversion and no backward code, and tdc_mismatch none in its three draws. The whole loop locked at typical with 57 valid captures of 57 (lock bench, residual 2.42 ps), settle locked at fast and inlock counted at slow. Not run: the tdc and tdc_mismatch benches with doubled wires (pending wires_double), raw 31 to 33 at slow with doubled wires. Row tdc_dnl_mismatch, met at 0.998 LSB on the old samplers, is missed at 2.40 LSB at the trim's reset value (pending)
   * - W2
     - critical
     - Code 0 was not held near one LSB (2.35 LSB at typical, 0.60 and 0.62 at slow and fast, 0.37 to 2.95 over the model's temperature fits), so bandwidth at typical was a third of the linear loop's and peaking 2.79 dB.
     - Six identical trim units (tdc_trim, an inverter and a pMOS switch to 0.18 fF) on the second node of the offset delay that both signs share, about 0.26 LSB each. The logic dithers a trim level of 1/16 unit resolution into the unit count every CKR edge with a first-order sigma-delta, sets the level by crossing code 0 in open loop (W11) and steps the offset register at either end of the trim (W12). The model carries the trim and its dither, and fits code 0's two edges by bisection to 0.05 LSB at two unit counts.
     - model bench; logic bench and cocotb trim cases; probe of the unit over corners
     - built: the unit is 0.255 to 0.263 LSB over typical at −40, 25 and 125 °C, slow at 125 °C and fast at −40 °C (probe, single wires). In the model at typical the trim reaches one LSB at every temperature end within 1.6 to 5.1 units, where the reset level of three units leaves code 0 at 0.37 to 2.96 LSB. Around the logic bench's plants the crossings settle code 0 at 1.05 to 1.16 LSB (1.03 to 1.23 over the nine corner and ratio pairs of the Python copy). With the trim held at widths of 0.75 to 1.25 LSB the model at typical gives 3.50 to 6.56 MHz and at most 1.52 dB (model bench, supply ends, commit 8d73566). In the CI replica of fbe1f0e the model's fit reaches code 0 of one LSB at every corner and temperature end, and bandwidth and peaking, judged with the trim held at 0.75, 1.0 and 1.25 LSB, are 3.46 to 7.00 MHz and 0.95 to 1.54 dB over every corner and supply end, so both rows are met; lock time is 4.36 to 4.71 µs and the jitter at typical 1.64 ps with the crossing running. Code 0 at the trim's reset value stays 0.93 to 3.17 LSB on the tdc bench, and the doubled-wire runs are not made yet (pending wires_double)
   * - W3
     - major
     - The model's TDC fit stopped four of six doubled-wire runs, on invalid conversions met by bisection and on a conversion 0.019 LSB outside any rounded V, where the fit's own resolution was 0.24 to 0.44 LSB.
     - With W1 no invalid conversion remains to stop on. The fit stops only on a conversion that the decoder does not class valid, accepts one within its stated resolution, and notes a larger misfit on stderr.
     - model bench with doubled wires at six supply ends
     - fixed in the model, with tests of a conversion inside the resolution and of an invalid one (tests/test_model.py); at typical one conversion 0.295 LSB outside the curve (resolution 0.246) was noted and the bench went on. The doubled-wire model runs are not made yet (pending wires_double)
   * - W4
     - major
     - The pin replacement's own check stopped settle and inlock at slow with doubled wires: rise and fall charges of the S pins differed by 11 % against its 10 % bound, because a node inside div_counter shares charge with S0.
     - Each replacement has a capacitance and a fit for each edge, and the replacement's check against the kit cell (2 ps, 20 %) judges it. Charges of the wrong sign, a flat or missing trace still fail.
     - pin_loads at slow with doubled wires; settle and inlock at slow with doubled wires
     - fixed (doc/notes/lock-pin-edge-charges.md): pin_loads passes alone at slow with doubled and single wires, every kind within 2 ps and 20 % (worst C3, 14.3 %); tests with a known answer for each edge, unequal pairs in both orders and garbled inputs. Settle and inlock at slow with doubled wires are not run yet (pending wires_double)
   * - W5
     - major
     - The medium bank's weights follow their wires: 0.15 fF on every inner net is 37 % of bit 0's capacitor, so the carries are 0.71 and 0.80 steps at slow and 3 to 5 steps with doubled wires.
     - A tracking segment of about 32 identical bit-0 units that only the fine overflow moves, the binary bank frozen after the search.
     - ramp rows at every corner and supply end, both wire sets
     - open, after the rest of the specification is built (pending dco_bank_proportions, ramp_phase_error, ramp_lol)
   * - W6
     - major
     - The sign decision rests on an 8-fin MOS gate used as a dummy load on G1 in tdc_arbiter, tuned in one typical probe, whose capacitance moves with bias and corner.
     - A linear capacitor or a skew matched to the pulse generator's gates, with the decision-to-tip offset measured at the crossings.
     - tdc bench, no backward code at any corner or crossing
     - open, with the register, flow and datasheet work
   * - W7
     - minor
     - The model's reference jitter is a constant of 50 fs where the reference buffer was estimated at 77 fs.
     - Take the buffer's figure from a bench, or state the constant beside the jitter row.
     - model bench at typical
     - open, with the datasheet work (pending refbuf_jitter)
   * - W8
     - critical
     - A TSPC toggle flop clocked straight from the line needs a clock of 14 to 19 ps, so it stops toggling 5 to 10 stages before the pulse dies at fast, and its two toggle directions take different paths, so codes 16 and 32 would step.
     - Each flop is clocked by its stage's one-shot, whose clock width is set by its arm node and a 0.5 fF capacitor, the same in every lap.
     - probe of 22 stages with a swept pulse; scans across raw 15 to 17 and 31 to 33
     - fixed: the one-shot clock is 23 to 25.5 ps at typical, 21 to 35.5 ps at slow, 16 to 18 ps at fast with single wires and 19 to 21 ps with doubled wires (probe); the fired flops were always one unbroken run and no flop was left half toggled, and the scans through raw 15 to 17 and 28 to 35 were all valid
   * - W9
     - critical
     - A latched ring raises every node once, so every flop toggles once and the word equals that of a pulse that died at the end of lap 0.
     - DONE is the inverted level of line stage 4, captured with the word at CKR, and a low DONE is saturated with the arbiter's sign. Every stage carries the same level inverter. The model's word generator and the bit-true decoder produce the same word.
     - tdc bench past full scale; decoder cases
     - fixed: ±150 ps and +1.5 ns at typical and −1.5 ns at fast with doubled wires read saturated with the arbiter's sign (probe), saturation_ok = 1 on the tdc bench at typical; the RTL, Python and compiled decoders agree on all 65,536 words (cocotb)
   * - W10
     - major
     - A lap counter rippled from flop 0 takes a marginal clock when the front falls at stage 0, which the gain measurement crosses on every cold start.
     - Two ripple counters, from flops 0 and 8, and the decoder takes the lap from the one whose source lies at least four stages from the front.
     - decoder cases; scans across raw 15 to 17 and 31 to 33
     - fixed: decoder cases over every word; the scans above crossed both lap boundaries with doubled wires at typical and fast
   * - W11
     - critical
     - Code density during the gain measurement moves 0.6 to 0.9 LSB a cycle and cannot measure code 0, and in lock code 0's share follows the loop's own noise.
     - An open-loop crossing of code 0 at about 0.1 LSB a cycle: the integrator is held, a fractional fine-code offset from the measured g drives the phase to code −3, to +3 and back to 0, and code 0 is counted against codes ±2. The first crossing runs inside the lock detector's window once 32 captures lie within the lock bound, then every 256 cycles until a crossing leaves the level unchanged, then every 16,384 cycles. About 120 cycles each.
     - cold starts of the model and logic bench; model jitter and ramps with the crossing running
     - built: lock time adds no cycle (logic bench, identical lock edges with the crossing on and off, worst 4.53 µs), and the model's cold starts at typical lock within 4.78 µs. Each crossing sweeps the phase to about ±7 ps, so the model's jitter at typical rises from 0.96 to 1.93 ps with the crossing running, and bandwidth and peaking are judged between crossings with the trim held (doc/model.md). The lock, settle and inlock runs hold the crossing off
   * - W12
     - critical
     - Near one LSB a tenth of an LSB of offset moves code 0's width by 0.3 to 0.6 LSB, binary loads follow the wire of their inner nets, and a 1.5 LSB trim runs out in a ramp unless the register steps.
     - Identical thermometer units, sigma-delta dither of the unit count, the register stepped at either end with the level moved back by the units per LSB (a register, 4 units), and bisection of code 0's edges to 0.05 LSB.
     - cocotb trim cases; model ramps
     - fixed: cocotb cases of the dither's mean at seven levels, of code 0 at 2, 1 and 0.4 LSB moving the level the right way, and of the register stepping at either end; a Python-copy drift of 1 LSB stepped the register up and back with no loss of lock. The units per LSB is the design value, not measured by the logic
