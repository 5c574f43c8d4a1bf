# Blare

Blare is a 5.0 GHz integer-N all-digital PLL that makes the half-rate transmit clock of a 10 Gb/s serializer from a 312.5 MHz reference. It is a pre-layout design on the ASAP7 low-threshold FinFET models at 0.7 V ±5 % and −40 to 125 °C. Its phase detector is a bipolar, inverter-based pulse-shrinking TDC: an arbiter takes the sign of the reference-to-feedback error, an offset pulse of about 10 LSB, delayed through a copy of four line stages that both signs share and trimmed by six identical switched loads, is added so that zero error still converts, and the pulse recirculates through 16 inhomogeneous stages a lap, each shrinking it by one LSB. On every stage a one-shot clocks a TSPC toggle flop, so each flop holds the parity of its stage's passes, two TSPC ripple counters from stages 0 and 8 count the laps, and one line node's level tells a latched ring. Synthesised logic at the reference rate decodes and classes each conversion, filters it and drives the capacitor banks of a three-stage pseudo-differential ring DCO. A start-up sequencer searches the bands, restarts the divider on REF, measures the loop gain and the medium step in closed loop, sets the filter gains and watches lock, and a dithered trim of the offset, set by slow open-loop crossings of code 0, holds code 0 near one LSB. A TSPC 2/3 prescaler with program and swallow counters divides by N = 14 + S, reports its phase PH and its own wrap count W with every REF edge, and a TSPC retiming flop aligns the feedback edge to a DCO edge.

```
REF_IN -> refbuf -REF-> +-------+  SIGN, Q[15:0], LAPA, LAPB, DONE
                        |  tdc  |----------------------------+
            +--FB------>+-------+<-- T[5:0]                  v
            |                                     +---------------------+
         retime <-TC- divider(2/3, P=7, S) <-+    |  logic (SV, CKR)    |<-- registers
            ^                 | PH[4:0], W[3:0] -->  decode, PI filter, |
            +------ CKV ------+------------------+|  sequencer, lock    |
                                                 |+---------------------+
  coarse[4:0], medium[7:0], fine[63:0] --> dco --CKV--> outbuf --> serializer clock pins
```

## 1 Results

The figures of this section come from one CI replica, `.ci/run` on a clean clone of commit fbe1f0e with an empty HOME on 8 cores: 874 pytest cases passed (6 expected failures), then `signoff run signoff/blare.toml` ran whole, and the run took 90 minutes 47 seconds. doc/results.md holds every figure of that run, written from signoff's report by tools/results.py. The run ended SIGNOFF FAIL on one failure that was not on the pending list: the tdc bench at fast exited on a conversion past full scale that its decoder read as corrupt, so tdc_step had no figure there. Every other failure stood on the pending list. The run column says where each figure comes from: the schematic (leaf cells netlisted by xschem with 0.15 fF of estimated wire on every local net) or the model fitted to schematic block benches at the same corner. Nothing is drawn or extracted yet.

Two changes followed that run, and no whole run has been made since. The decoder now classes a word that is no thermometer, with a lap counter at 3 to 6, as saturated (section 1.3), which clears the one failure of the tdc bench at fast. The pending list was brought to the run's figures: bandwidth, peaking and ramp_lol are met at every corner and supply end and left the list, and tdc_dnl_mismatch, met before on the old samplers, is missed and joined it. The doubled-wire configuration has not been run on this build (pending wires_double), so doc/results-double.md and doc/margins.md still describe the build of commit 2866a08.

The table gives each row of the specification with its worst figure in the replica.

| Row | Limit | Worst figure | Where | Run | Status |
|---|---|---|---|---|---|
| dco_fmin | ≤ 4.375 GHz | 3.452 GHz | fast temp=-40 | dco bench, schematic | met |
| dco_fmax | ≥ 5.625 GHz | 16.99 GHz | slow temp=125 | dco bench, schematic | met |
| dco_band_overlap | ≥ 30 % | 1486 % | fast temp=-40 | dco bench, schematic | met |
| tdc_step | ≤ 4 ps | 3.649 ps (2.478 typical, no figure at fast) | slow | tdc bench, schematic | met at slow |
| tdc_dnl_mismatch | ≤ 1 LSB | 2.396 LSB | typical | tdc_mismatch bench, schematic | missed (pending) |
| tdc_dnl_nominal | ≤ 1 LSB | 2.166 LSB (1.039 slow, no figure at fast) | typical | tdc bench, schematic | stretch, missed |
| jitter | ≤ 5 ps | 1.645 ps | typical | model bench, model | met |
| jitter_stretch | ≤ 4 ps | 1.645 ps | typical | model bench, model | stretch, met |
| bandwidth | ≥ 3 and ≤ 8 MHz | 3.462 MHz (3.462 to 7.003 over 144) | slow vdd=0.665 | model bench, model | met |
| peaking | ≤ 2 dB | 1.538 dB | typical vdd=0.665 | model bench, model | met |
| lock_time | ≤ 5 us | 4.710 us (4.362 to 4.710 over 6) | fast vdd=0.735 | model bench, model | met |
| ramp_slips | ≤ 0 | 0 | every run | model bench, model | met |
| ramp_lol | ≤ 0 | 0 | every run | model bench, model | met |
| ramp_phase_error | ≤ 25 ps | 62.9 ps (13.0 to 62.9 over 6) | slow vdd=0.665 | model bench, model | missed (pending) |
| lock_typical | ≥ 1 | 1 | typical | lock bench, schematic | met |
| lock_typical_residual | ≤ 15 ps | 2.42 ps | typical | lock bench, schematic | met |
| lock_settle | ≥ 1 | 1 at every corner | typical, slow, fast | settle bench, schematic with behavioural oscillator and divider | met |
| lock_count | ≥ 1 | 1 at every corner | typical, slow, fast | inlock bench, schematic | met |
| lock_sign | ≥ 1 | 1 at every corner | typical, slow, fast | inlock bench, schematic | met |
| ref_spur | ≤ -32 dBc | −61.8 dBc (−63.5 to −61.8 over 3) | typical | inlock bench, schematic | met |
| power | ≤ 32 mW | 1.98 mW, analog blocks over the locked tail | typical | lock bench, schematic | met |
| static_phase_error | ≤ 3 ps | 0.14 ps | typical | lock bench, schematic | stretch, met |
| model_agreement_typical | ≤ 20 % | 4.47 % | typical | lock bench, schematic and model | met |
| model_agreement | ≤ 20 % | 4.53 % (1.36 to 4.53 over 3) | typical | inlock bench, schematic and model | met |
| logic_bench | ≤ 0 | 0 | typical | logic bench, RTL around the model | met |
| logic_reset | ≤ 0 | 0 | typical | reset bench, RTL | met |
| flow_route, flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast | see the rows | none | | flow | missed (pending), no flow bench yet |
| logic_power, area_logic | reported | none | | flow | stretch, not measured |
| area_analog | reported | 1886 um2 | typical | inlock bench, schematic | stretch, measured |

### 1.1 Lock on transistors

The lock bench runs the whole loop on transistors at typical with the logic co-simulated through d_cosim, from preset codes with a phase step of about 20 ps. Every run of the deck starts with the DCO running and settled, its drift before the loop closes held within 0.2 fine code (doc/notes/inlock-dco-start-drift.md). The kit cells at the logic's pins and the serializer's flip-flops are replaced by their input capacitance, hold resistance and delays, measured against the real cells at the same corner (doc/notes/lock-run-cost.md). The model, fitted from the bench's own characterisation and started at the DCO frequency measured in the deck, runs the same step. The settle bench runs the same step at every corner with a behavioural oscillator and divider fitted to their block benches at that corner, every other block on transistors, and loads the offset register from the smallest raw code of an open-loop sweep of FB through REF in its own deck, as the close step would (doc/notes/settle-fast-offset-register.md). The inlock bench runs ten reference cycles of the whole transistor deck from lock at every corner. The table gives their figures from the CI replica.

| Figure | typical | slow | fast | Run |
|---|---|---|---|---|
| lock run: phase step, static error | 20.5 ps, 0.14 ps | | | lock, schematic |
| lock run: locked, flag set from cycle, residual | 1, 24, 2.42 ps | | | lock, schematic |
| lock run: captures valid of 57, power | 57, 1.98 mW | | | lock, schematic |
| settling run: locked, flag set from cycle | 1, 23 | 1, 20 | 1, 29 | settle, schematic with behavioural oscillator and divider |
| settling run: residual, static error | 4.21 ps, 1.03 ps | 4.09 ps, 0.96 ps | 4.94 ps, 0.24 ps | settle, schematic with behavioural oscillator and divider |
| settling run: captures valid of 48, offset register | 48, 10 | 48, 10 | 48, 9 | settle, schematic with behavioural oscillator and divider |
| ten cycles from lock: count, sign | 1, 1 | 1, 1 | 1, 1 | inlock, schematic |
| reference spur | −61.8 dBc | −62.1 dBc | −63.5 dBc | inlock, schematic |
| model against transistors | 4.53 % | 1.36 % | 4.45 % | inlock, schematic and model |

The lock, settle and inlock runs hold the logic's crossing of code 0 off and keep the trim at its reset value of three units, since a crossing opens the loop for about 120 cycles and these runs show the loop itself. The whole transistor deck stops on a short step at 3 ps when REF and FB reach the TDC within about 2 ps of each other, and such a run is repeated at 2.5 ps and then 2 ps. A charge tolerance of 0.1 fC cures the stop and is used in the settle deck, whose oscillator is behavioural; in the whole deck it makes the simulated ring's frequency wander by about 1.5 MHz, so the lock and inlock decks keep the default (doc/notes/lock-time-step.md). The plots lock_transient.png, model_phase_noise_by_source.png and tdc_transfer.png in doc/plots come from the CI replica of fbe1f0e at typical, dco_tuning.png from the CI run of 0a6c51e, and dco_phase_noise.png from a development run of benches/noise/run.py at typical (doc/notes/dco-phase-noise.md). No transistor run has a noise source, so none of their figures is random jitter.

### 1.2 Model

The model (doc/model.md) steps the loop one reference edge at a time, with the DCO's bit steps at −40, 25 and 125 °C, the TDC's rounded transfer near zero from conversions bisected to 0.05 LSB at −40 and 125 °C at two trim settings, the divider's PH and wrap count, and the bit-true Python copy of the logic (blare/logic.py) as its only decoder and filter, with the fine-code sigma-delta modulator and the dithered offset trim. Every cold start begins from the registers' reset values. Bandwidth and peaking are taken between crossings of code 0, with the trim held where code 0 is 0.75, 1.0 and 1.25 LSB wide, at four lock points a quarter of a fine code apart and two seeds each, with a 1 ps tone. The ramps run from calibration at −40 °C and at 125 °C with the noise sources on and the crossings running. The table gives the worst of each at every corner and supply end, from the CI replica of fbe1f0e.

| Figure | typical 0.665 V | typical 0.735 V | slow 0.665 V | slow 0.735 V | fast 0.665 V | fast 0.735 V |
|---|---|---|---|---|---|---|
| bandwidth, lowest and highest (MHz) | 4.06, 7.00 | 4.51, 5.42 | 3.46, 6.11 | 4.48, 6.21 | 4.47, 5.33 | 4.23, 5.26 |
| linear loop at the mean TDC slope (MHz) | 5.08 | 5.52 | 5.32 | 5.73 | 6.05 | 5.06 |
| peaking, highest (dB) | 1.54 | 1.35 | 1.44 | 1.27 | 1.39 | 1.43 |
| lock time from reset, worse of N = 14 and 18 (µs) | 4.54 | 4.56 | 4.70 | 4.64 | 4.36 | 4.71 |
| ramp peak error (ps) | 15.1 | 13.5 | 62.9 | 42.6 | 13.4 | 13.0 |
| ramp slips, loss-of-lock flags | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |

At typical and nominal supply the integrated jitter from 10 kHz to 100 MHz is 1.64 ps rms, an estimate from the DCO's phase noise (charge kicks and .noise), the reference buffer's estimated jitter, the TDC and fine-code quantisation of the time-domain run, and the sweeps of the crossings of code 0 in lock, which run every 16,384 cycles once the trim has settled (doc/plots/model_phase_noise_by_source.png). A crossing holds the integrator and sweeps the phase to codes ±3 and back in about 120 cycles, so it is left out of the transfer and kept in the jitter and the ramps. The ramp misses at slow at the medium bank's carries (doc/notes/model-ramp-medium-carry.md). The supply-end runs take 1434 to 1547 CPU-s against the budget of 900 (doc/notes/toggle-tdc-run-cost.md).

### 1.3 Blocks and logic

The table gives the block figures of the same run, at typical unless stated. The TDC benches drive the trim at its reset value of three units.

| Figure | Value | Run |
|---|---|---|
| TDC step | 2.48 ps (3.65 slow, 1.66 fast) | tdc, schematic |
| TDC zero-code width at the trim's reset value | 3.17 LSB (2.04 slow, 0.93 fast) | tdc, schematic |
| TDC offset pulse | 10.09 LSB (10.13 slow, 9.79 fast) | tdc, schematic |
| TDC trim unit | 0.226 LSB (0.269 slow, 0.304 fast) | tdc, schematic |
| TDC usable range | 35.8 LSB (38.5 slow, 37.4 fast) | tdc, schematic |
| TDC invalid conversions, backward codes | 0, 0 at every corner | tdc, schematic |
| TDC DNL under mismatch, worst of three seeds | 2.40 LSB, at code 0 | tdc_mismatch, schematic |
| logic bench failures, Icarus and Verilator | 0 | logic, RTL around the model |
| outputs unknown after reset | 0 | reset, RTL in Icarus |

The tdc bench at fast read one conversion past full scale, at +101.89 ps, as corrupt: its pulse was nearly a lap long, some one-shots had no time to rearm, and the word was no thermometer while both lap counters read 3 and 4. The decoder now classes such a word as saturated, and the captures of that run re-classed with it are every one valid or saturated with the error's sign. Two faults are planted in copies of the project and caught in the same run: a coarse-search window one edge long, which the logic bench catches, and a dropped reset value, which the reset test catches. The circuit fault that must move a row of the model is not planted yet (pending fault_circuit_model, doc/notes/fault-jitter-row.md). Each block's shortest bench ran at the four crossings of the ranges outside CI on an earlier build with the old samplers (doc/crossings.md); the toggle-flop TDC has not been run there.

## 2 Set-up

The project needs the tools of the machine image (ngspice 45 with its XSPICE code models and `ivlng`, xschem, Icarus Verilog, Verilator, Yosys) and the ASAP7 kit under `$PDK_ROOT`. It also needs `signoff`, the sign-off command, which judges every row of the specification from the benches' printed figures. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on the pending list, signoff/pending.

The commands below do all the work after `python3 -m venv .venv && .venv/bin/pip install -e ".[test]"`.

| Command | What it runs |
|---|---|
| `make lock` | the whole transistor loop locking at typical, with the logic co-simulated |
| `make test` | pytest, then `signoff run signoff/blare.toml` whole, then the pending list and each bench run's CPU time with their sum |
| `make record` | doc/results.md from signoff's report of the last whole run, with the commit that it ran on |
| `make wires-double` | the whole configuration with every local wire doubled (`-D wires=double`), outside CI, then the dco bench with only the ring nodes' wires doubled (`-D wires=ring`), the tdc bench with only the line, sampler-clear and RST wires doubled (`-D wires=line`), and the divider and retime block benches on both wire sets; it writes doc/results-double.md and doc/margins.md, the margins lost against the single-wire report of the last `make test` |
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

The table lists the benches and what each run cost in the CI replica of fbe1f0e, eight bench runs at once on 8 cores, against the CPU budget of a run in the plan. Each bench run starts one simulation at a time, one ngspice thread, with fixed seeds. The toggle-flop TDC has about twice the devices of the old samplers and fires a one-shot on every pass of every stage, so every bench that simulates it on transistors outgrew its budget (doc/notes/toggle-tdc-run-cost.md, pending bench_cpu). The time-outs are three times each budget, except for settle and model, whose time-outs are twice their longest runs. The whole CI took 91 minutes against its 60, with 32,722 CPU-s (9.09 CPU-hours) of bench time against the 5 CPU-hours of the plan, and 15 runs over their budgets.

| Bench | What it runs | CPU a run | Budget |
|---|---|---|---|
| dco | every coarse code at three medium and fine settings, fine and medium steps, at −40 and 125 °C | 182 to 228 s | 360 s |
| tdc | fine ramp over the lock codes, full-range ramp past full scale, the trim unit from a code edge at two and four units, through refbuf and tdc_reset at the reference period | 1989 to 2071 s | 1800 s |
| tdc_mismatch | three seeded threshold-mismatch draws at typical, a fine ramp each | 2587 s | 2700 s |
| lock | characterisation, a settled DCO start, open-loop starts, then 57 closed-loop cycles of the whole transistor deck, and the model on the same step | 2344 s | 2400 s |
| model | DCO bits and the TDC near zero at two trim settings at the corner's temperatures, then the model's transfer at three trim widths and eight lock points, cold starts, ramps from either end and, at typical, jitter | 864 to 1547 s | 900 s |
| settle | characterisation and fits, an open-loop sweep through zero, then 48 closed-loop cycles with a behavioural oscillator and divider | 2008 to 2836 s | 1200 s |
| inlock | characterisation, a settled DCO start, open-loop starts, then ten cycles of the whole transistor deck from lock | 990 to 1504 s | 900 s |

The design review and its status are in doc/design_review.rst, and each design failure met so far has a note in doc/notes/.
