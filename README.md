# Blare

Blare is a 5.0 GHz integer-N all-digital PLL that makes the half-rate transmit clock of a 10 Gb/s serializer from a 312.5 MHz reference. It is a pre-layout design on the ASAP7 low-threshold FinFET models at 0.7 V ±5 % and −40 to 125 °C. Its phase detector is a bipolar, inverter-based pulse-shrinking TDC: an arbiter takes the sign of the reference-to-feedback error, an offset pulse of about 7 LSB is added so that zero error still converts, and the pulse recirculates through 16 inhomogeneous stages a lap, each shrinking it by one LSB, while a 3-bit TSPC ripple counter counts the laps. Synthesised logic at the reference rate decodes and classes each conversion, filters it and drives the capacitor banks of a three-stage pseudo-differential ring DCO. A start-up sequencer searches the bands, restarts the divider on REF, measures the loop gain and the medium step in closed loop, sets the filter gains and watches lock. A TSPC 2/3 prescaler with program and swallow counters divides by N = 14 + S, reports its phase PH and its own wrap count W with every REF edge, and a TSPC retiming flop aligns the feedback edge to a DCO edge.

```
REF_IN -> refbuf -REF-> +-------+  SIGN, Q[15:0], LAP[2:0], DONE
                        |  tdc  |----------------------------+
            +--FB------>+-------+                            v
            |                                     +---------------------+
         retime <-TC- divider(2/3, P=7, S) <-+    |  logic (SV, CKR)    |<-- registers
            ^                 | PH[4:0], W[3:0] -->  decode, PI filter, |
            +------ CKV ------+------------------+|  sequencer, lock    |
                                                 |+---------------------+
  coarse[4:0], medium[7:0], fine[63:0] --> dco --CKV--> outbuf --> serializer clock pins
```

## 1 Results

The figures of this section come from one CI run, `.ci/run` on a clean clone of commit 0a6c51e with an empty HOME (664 pytest cases passed, then `signoff run signoff/blare.toml` whole, 78 minutes 41 seconds on 8 cores with one more simulation beside it). doc/results.md holds every figure of that run, written from signoff's report by tools/results.py (`make record`). The run ended SIGNOFF FAIL. Two benches stopped on failures that were not on that commit's pending list: the lock bench at typical did not lock (section 1.1), and the inlock bench at slow stopped on its DCO drift check. The model's lock time at slow 0.665 V, N = 14, was also missed and not listed. The lock time now stands on signoff/pending, and the lock bench's change that caused both bench failures is reverted in a later commit, after which the inlock bench passed at every corner in runs outside CI (section 1.1). Every other failure was on the pending list. The run column says where each figure comes from: the schematic (leaf cells netlisted by xschem with 0.15 fF of estimated wire on every local net) or the model fitted to schematic block benches at the same corner. Nothing is drawn or extracted yet. A row whose bench stopped at one corner has no judged figure, so the table gives the printed figures of the corners that ran.

| Row | Limit | Worst figure | Where | Run | Status |
|---|---|---|---|---|---|
| dco_fmin | ≤ 4.375 GHz | 3.526 GHz (1.159 to 3.526 over 6) | fast temp=-40 | dco bench, schematic | met |
| dco_fmax | ≥ 5.625 GHz | 23.82 GHz (23.82 to 42.76 over 6) | slow temp=125 | dco bench, schematic | met |
| dco_band_overlap | ≥ 30 % | 1486 % (1486 to 1496 over 6) | fast temp=-40 | dco bench, schematic | met |
| tdc_step | ≤ 4 ps | 3.279 ps (1.561 to 3.279 over 3) | slow | tdc bench, schematic | met |
| tdc_dnl_mismatch | ≤ 1 LSB | 2.089 LSB | typical | tdc_mismatch bench, schematic | missed (pending) |
| tdc_dnl_nominal | ≤ 1 LSB | 2.283 LSB (0.7271 to 2.283 over 3) | fast | tdc bench, schematic | stretch, missed |
| jitter | ≤ 5 ps | 1.479 ps | typical | model bench, model | met |
| jitter_stretch | ≤ 4 ps | 1.479 ps | typical | model bench, model | stretch, met |
| bandwidth | ≥ 3 and ≤ 8 MHz | 1.283 MHz (1.283 to 2.198 over 48) | slow vdd=0.735 | model bench, model | missed (pending) |
| peaking | ≤ 2 dB | 3.175 dB (1.306 to 3.175 over 48) | slow vdd=0.735 | model bench, model | missed (pending) |
| lock_time | ≤ 5 us | 5.206 us (3.99 to 5.206 over 6) | slow vdd=0.665 | model bench, model | missed (pending) |
| ramp_slips | ≤ 0 | 0  (0 to 0 over 6) | typical vdd=0.665 | model bench, model | met |
| ramp_lol | ≤ 0 | 1  (0 to 1 over 6) | slow vdd=0.665 | model bench, model | missed (pending) |
| ramp_phase_error | ≤ 25 ps | 117.6 ps (15.61 to 117.6 over 6) | slow vdd=0.665 | model bench, model | missed (pending) |
| lock_typical | ≥ 1 | 0 (bench failed) | typical | lock bench, schematic | missed in this run, not on its pending list; first correction reverted after it |
| lock_typical_residual | ≤ 15 ps | 3.36 ps (bench failed) | typical | lock bench, schematic | no figure judged |
| lock_settle | ≥ 1 | 0  (0 to 1 over 3) | fast | settle bench, schematic with behavioural oscillator and divider | missed (pending) |
| lock_count | ≥ 1 | 1 at typical and fast, none at slow | slow | inlock bench, schematic | missed (pending) |
| lock_sign | ≥ 1 | 1 at typical and fast, none at slow | slow | inlock bench, schematic | missed (pending) |
| ref_spur | ≤ -32 dBc | −61.0 dBc typical, −62.3 dBc fast, none at slow | slow | inlock bench, schematic | missed (pending) |
| power | ≤ 32 mW | none, the run did not lock | typical | lock bench, schematic | no figure |
| static_phase_error | ≤ 3 ps | none |  | lock bench, schematic | stretch, not measured |
| model_agreement_typical | ≤ 20 % | none, the run did not lock | typical | lock bench, schematic | no figure |
| model_agreement | ≤ 20 % | 6.68 % typical, 3.74 % fast, none at slow | slow | inlock bench, schematic | missed (pending) |
| logic_bench | ≤ 0 | 0  | typical | logic bench, RTL around the model | met |
| logic_reset | ≤ 0 | 0  | typical | reset bench, RTL | met |
| flow_route | ≤ 0 | none |  | flow | missed (pending) |
| flow_setup_slow | ≥ 0 ns | none |  | flow | missed (pending) |
| flow_hold_slow | ≥ 0 ns | none |  | flow | missed (pending) |
| flow_setup_fast | ≥ 0 ns | none |  | flow | missed (pending) |
| flow_hold_fast | ≥ 0 ns | none |  | flow | missed (pending) |
| logic_power | reported | none |  | flow | stretch, not measured |
| area_logic | reported | none |  | flow | stretch, not measured |
| area_analog | reported | 1581 um2 | typical | inlock bench, schematic | stretch, measured |

### 1.1 Lock on transistors

The lock bench runs the whole loop on transistors at typical with the logic co-simulated through d_cosim, from preset codes with a phase step of about 20 ps. Every run of the deck starts with the DCO running and settled, its drift before the loop closes held within 0.2 fine code (doc/notes/inlock-dco-start-drift.md). The kit cells at the logic's pins and the serializer's flip-flops are replaced by their input capacitance, hold resistance and delays, measured against the real cells at the same corner (doc/notes/lock-run-cost.md). The model, fitted from the bench's own characterisation and started at the DCO frequency measured in the deck, runs the same step. The settle bench runs the same step at every corner with a behavioural oscillator and divider fitted to their block benches at that corner, every other block on transistors. The inlock bench runs ten reference cycles of the whole transistor deck from lock at every corner. The table gives their figures from the CI run.

| Figure | typical | slow | fast | Run |
|---|---|---|---|---|
| lock run: phase step, static error | 5.4 ps, −31.8 ps | | | lock, schematic |
| lock run: locked, residual | 0 (flag set on the last cycle), 3.36 ps | | | lock, schematic |
| settling run: locked, flag set from cycle | 1, 24 | 1, 21 | 0, set at 26, dropped at 38 | settle, schematic with behavioural oscillator and divider |
| settling run: residual, static error | 4.48 ps, 0.81 ps | 4.78 ps, 0.58 ps | 3.79 ps, 1.99 ps | settle, schematic with behavioural oscillator and divider |
| ten cycles from lock: count, sign | 1, 1 | stopped, drift 0.21 fine code | 1, 1 | inlock, schematic |
| reference spur | −61.0 dBc | | −62.3 dBc | inlock, schematic |
| model against transistors | 6.68 % | | 3.74 % | inlock, schematic and model |

The lock bench's first correction from the DCO alone kept the fine code within 20 to 44 in that commit, which put the preset at fine 43.9, and the predicted shift of FB was 30 ps off, so the run started 5.4 ps from zero with a frequency offset that the loop had not removed by its last cycle (doc/notes/lock-first-correction-range.md). The correction is back to the 8 to 56 range. On that code `signoff sim signoff/blare.toml lock --corner typical`, run after the CI run, locked: phase step 22.3 ps, lock from cycle 26, residual 3.18 ps, static error −0.86 ps (the stretch row of 3 ps met), model error 7.86 %, power 1.98 mW over the locked tail, 2470 CPU-s. At slow the inlock bench stopped because the DCO drifted 0.21 fine code before the loop closed, against the 0.2 that the bench holds. With the correction reverted, `signoff sim signoff/blare.toml inlock --corner X` ran after the CI run at every corner: count and sign 1 and 1 everywhere, spur −59.1, −60.3 and −62.3 dBc and model error 8.03, 5.65 and 3.74 % at slow, typical and fast, drift −0.19, −0.12 and −0.03 MHz before the loop closes. The plots in doc/plots come from the CI run, except lock_transient.png, which is from that lock run after the revert, and dco_phase_noise.png, which comes from a development run of benches/noise/run.py at typical (doc/notes/dco-phase-noise.md). No transistor run has a noise source, so none of their figures is random jitter.

### 1.2 Model

The model (doc/model.md) steps the loop one reference edge at a time, with the DCO's bit steps at −40, 25 and 125 °C, the TDC's rounded transfer near zero from bisected conversions at −40 and 125 °C, the divider's PH and wrap count, and the bit-true Python copy of the logic (blare/logic.py) as its only decoder and filter, with the fine-code sigma-delta modulator. Every cold start begins from the registers' reset values. Bandwidth and peaking are printed at four lock points a quarter of a fine code apart and two seeds each, with a 1 ps tone, and the ramps run from calibration at −40 °C and at 125 °C with the noise sources on. The table gives the worst of each at every corner and supply end.

| Figure | typical 0.665 V | typical 0.735 V | slow 0.665 V | slow 0.735 V | fast 0.665 V | fast 0.735 V |
|---|---|---|---|---|---|---|
| bandwidth, lowest (MHz) | 1.56 | 1.53 | 1.95 | 1.28 | 1.79 | 1.76 |
| linear loop at the mean TDC slope (MHz) | 5.39 | 5.74 | 5.08 | 5.16 | 6.07 | 6.86 |
| peaking, highest (dB) | 2.24 | 2.88 | 2.20 | 3.18 | 2.44 | 2.50 |
| code 0 at −40 and 125 °C (LSB) | 2.55, 1.32 | 2.75, 2.51 | 3.16, 1.23 | 1.41, 2.40 | 2.94, 2.41 | 3.29, 3.11 |
| lock time from reset, worse of N = 14 and 18 (µs) | 4.38 | 4.36 | 5.21 | 4.42 | 4.21 | 3.99 |
| ramp peak error (ps) | 17.4 | 15.6 | 117.6 | 108.5 | 27.8 | 27.8 |
| ramp slips, loss-of-lock flags | 0, 0 | 0, 0 | 0, 1 | 0, 1 | 0, 0 | 0, 0 |

At typical and nominal supply the integrated jitter from 10 kHz to 100 MHz is 1.48 ps rms, an estimate from the DCO's phase noise (charge kicks and .noise), the reference buffer's estimated jitter, and the TDC and fine-code quantisation of the time-domain run (doc/plots/model_phase_noise_by_source.png). It rose from 0.73 ps because the loop's bandwidth in lock fell. Code 0 is 1.2 to 3.3 LSB wide, so the TDC's gain near zero is a fraction of its mean slope, and the loop runs at about a third of the linear loop's bandwidth and peaks (doc/notes/model-bandwidth-zero-code.md). Bandwidth and peaking stay missed until code 0 is held near one LSB. The ramp misses at slow and fast at the medium bank's carries, and its loss-of-lock flags at slow come from the same carries (doc/notes/model-ramp-medium-carry.md). The lock time at slow 0.665 V, N = 14, is missed because the g measurement runs twice (doc/notes/logic-cold-start-slow-g-repeat.md).

### 1.3 Blocks and logic

The table gives the block figures of the same run, at typical unless stated.

| Figure | Value | Run |
|---|---|---|
| TDC step | 2.23 ps (3.28 slow, 1.56 fast) | tdc, schematic |
| TDC zero-code width | 1.98 LSB (1.23 slow, 3.28 fast) | tdc, schematic |
| TDC offset pulse | 6.99 LSB (10.15 slow, 3.66 fast) | tdc, schematic |
| TDC usable range | ±41.8 LSB | tdc, schematic |
| TDC DNL under mismatch, worst of three seeds | 2.09 LSB | tdc_mismatch, schematic |
| DCO medium step, r | 15.0 MHz, 21.7 fine steps at −40 °C | dco, schematic |
| logic bench failures, Icarus and Verilator | 0, with 6 known misses on the plants of commit bee5eda | logic, RTL around the model |
| outputs unknown after reset | 0 | reset, RTL in Icarus |
| analog area estimate | 1581 µm² | inlock, from the netlist |

After the CI run the logic bench's plants were regenerated by `make plants` on commit b851f5d. On them the bench gives 0 failures with 2 known misses, slow N = 14 under each simulator (doc/logic-bench.md). Two faults are planted in copies of the project and caught: a coarse-search window one edge long, which the logic bench catches, and a dropped reset value, which the reset test catches. Each block's shortest bench also ran at the four crossings of the ranges outside CI, and every block worked there (doc/crossings.md).

## 2 Set-up

The project needs the tools of the machine image (ngspice 45 with its XSPICE code models and `ivlng`, xschem, Icarus Verilog, Verilator, Yosys) and the ASAP7 kit under `$PDK_ROOT`. It also needs `signoff`, the sign-off command, which judges every row of the specification from the benches' printed figures. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on the pending list, signoff/pending.

The commands below do all the work after `python3 -m venv .venv && .venv/bin/pip install -e ".[test]"`.

| Command | What it runs |
|---|---|
| `make lock` | the whole transistor loop locking at typical, with the logic co-simulated |
| `make test` | pytest, then `signoff run signoff/blare.toml` whole, then the pending list and each bench run's CPU time with their sum |
| `make record` | doc/results.md from signoff's report of the last whole run, with the commit that it ran on |
| `make crossings` | the shortest bench of each block at four crossings of the ranges, outside CI, recorded in doc/crossings.md |

`.ci/run` installs what is missing, makes the virtual environment, builds the netlists and the logic (`make all`) and runs `make test`.

## 3 Layout of the sources

The table lists where each part lives.

| Path | Contents |
|---|---|
| xschem/cells/ | leaf cells, one block a file, with the reason for each size beside the device |
| spice/ | hand-written assemblies: dco, tdc, divider and the analog top blare |
| rtl/ | loop logic in SystemVerilog and its d_cosim wrapper (doc/logic.md) |
| benches/ | the benches of signoff/blare.toml and the block benches |
| blare/ | Python package: the model, the bit-true copy of the logic, phase noise, measurements |
| tests/ | pytest suites, cocotb cases of the logic, test cases and planted faults |
| signoff/ | configuration, the locked limits and the pending list |
| crossings/ | the crossing corners for `make crossings` |
| doc/ | design review record, logic and model descriptions, results record, design notes, plots |

## 4 Runs

The table lists the benches and what each run cost in the same CI run, against the CPU budget of a run. Each bench run starts one simulation at a time, one ngspice thread, with fixed seeds, and signoff runs eight bench runs at once. Each bench's time-out is three times its budget. The runs that printed their CPU time took 18,571 CPU-s (5.16 CPU-hours) against the 5 CPU-hours of the plan, and the whole CI took 78 minutes against its 60 (pending lock_cpu, inlock_cpu_fast and settle_cpu).

| Bench | What it runs | CPU a run | Budget |
|---|---|---|---|
| dco | every coarse code at three medium and fine settings, fine and medium steps, at −40 and 125 °C | 150 to 204 s | 360 s |
| tdc | fine ramp over the lock codes, full-range ramp past full scale, through refbuf and tdc_reset at the reference period | 1172 to 1278 s | 1800 s |
| tdc_mismatch | three seeded threshold-mismatch draws at typical, a fine ramp each | 1748 s | 2700 s |
| lock | characterisation, a settled DCO start, open-loop starts, then 57 closed-loop cycles of the whole transistor deck, and the model on the same step | not printed, the run failed (2497 s in the run that locked) | 2400 s |
| model | DCO bits and the TDC near zero at the corner's temperatures, then the model's transfer at eight lock points, cold starts, ramps from either end and, at typical, jitter | 539 to 818 s | 900 s |
| settle | characterisation and fits, then 48 closed-loop cycles with a behavioural oscillator and divider | 1030 to 2328 s | 1200 s |
| inlock | characterisation, a settled DCO start, open-loop starts, then ten cycles of the whole transistor deck from lock | 882 and 958 s, slow stopped | 900 s |

The design review and its status are in doc/design_review.rst, and each design failure met so far has a note in doc/notes/.
