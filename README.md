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

The figures of this section come from one CI run, `.ci/run` on a clean clone of commit 6183e77 with an empty HOME: 727 pytest cases passed, then `signoff run signoff/blare.toml` ran whole, and the run took 38 minutes 13 seconds on 8 cores of an otherwise quiet machine. doc/results.md holds every figure of that run, written from signoff's report by tools/results.py (`make record`). The run ended SIGNOFF OPEN: every failure stands on the pending list, signoff/pending. Its bench runs used 3.70 CPU-hours, against the plan's 5, and none went over its own budget (doc/results.md, section 3). The run column says where each figure comes from: the schematic (leaf cells netlisted by xschem with 0.15 fF of estimated wire on every local net) or the model fitted to schematic block benches at the same corner. Nothing is drawn or extracted yet.


The design changed after that run: the offset delay of the TDC is now shared by both signs, the fine cell holds its step with its wire, every kind of output pin has its own replacement in the whole-loop decks, and the dco and model benches measure the medium carries at the lock code. A CI replica on a clean clone of commit c9de96f with an empty HOME (825 pytest cases passed) ended SIGNOFF FAIL after 59 minutes 48 seconds, and doc/results.md now holds every figure of that run. Three failures there are not on the pending list. lock_time had no figure at fast 0.735 V, where the model's cold start at N = 14 ended in the close step; the close step's bound is now 1023 edges, and the model bench alone at fast 0.735 V then locked it in 4.70 µs (doc/notes/model-fast-cold-start-close.md). ramp_lol misses with one flag at fast 0.665 V and is back on the pending list. The inlock bench at slow stopped on its drift check (0.21 fine codes against 0.2), so lock_count, lock_sign, ref_spur and model_agreement have no figure at slow; the preset codes now hold for six reference cycles before the loop closes (doc/notes/lock-time-step.md), and the inlock bench alone at slow then held the drift to 0.086 MHz and counted the lock, but the whole configuration has not been run since. The same run met tdc_dnl_mismatch (0.998 LSB) and, at slow and fast, bandwidth (3.75 to 5.28 MHz) and peaking (0.93 to 1.50 dB); both still miss at typical (1.57 to 1.70 MHz, up to 2.79 dB). The table below is still the one of commit 6183e77.
| Row | Limit | Worst figure | Where | Run | Status |
|---|---|---|---|---|---|
| dco_fmin | ≤ 4.375 GHz | 3.526 GHz (1.159 to 3.526 over 6) | fast temp=-40 | dco bench, schematic | met |
| dco_fmax | ≥ 5.625 GHz | 23.82 GHz (23.82 to 42.76 over 6) | slow temp=125 | dco bench, schematic | met |
| dco_band_overlap | ≥ 30 % | 1486 % (1486 to 1496 over 6) | fast temp=-40 | dco bench, schematic | met |
| tdc_step | ≤ 4 ps | 3.279 ps (1.561 to 3.279 over 3) | slow | tdc bench, schematic | met |
| tdc_dnl_mismatch | ≤ 1 LSB | 2.089 LSB | typical | tdc_mismatch bench, schematic | missed (pending) |
| tdc_dnl_nominal | ≤ 1 LSB | 2.047 LSB (0.727 to 2.047 over 3) | fast | tdc bench, schematic | stretch, missed |
| jitter | ≤ 5 ps | 1.479 ps | typical | model bench, model | met |
| jitter_stretch | ≤ 4 ps | 1.479 ps | typical | model bench, model | stretch, met |
| bandwidth | ≥ 3 and ≤ 8 MHz | 1.377 MHz (1.377 to 1.917 over 48) | slow vdd=0.735 | model bench, model | missed (pending) |
| peaking | ≤ 2 dB | 3.813 dB (1.269 to 3.813 over 48) | slow vdd=0.735 | model bench, model | missed (pending) |
| lock_time | ≤ 5 us | 4.538 us (4.131 to 4.538 over 6) | typical vdd=0.735 | model bench, model | met |
| ramp_slips | ≤ 0 | 0 (0 to 0 over 6) | every run | model bench, model | met |
| ramp_lol | ≤ 0 | 1 (0 to 1 over 6) | slow, both supply ends | model bench, model | missed (pending) |
| ramp_phase_error | ≤ 25 ps | 117.1 ps (16.4 to 117.1 over 6) | slow vdd=0.665 | model bench, model | missed (pending) |
| lock_typical | ≥ 1 | 1 | typical | lock bench, schematic | met |
| lock_typical_residual | ≤ 15 ps | 3.18 ps | typical | lock bench, schematic | met |
| lock_settle | ≥ 1 | 1 at every corner | typical, slow, fast | settle bench, schematic with behavioural oscillator and divider | met |
| lock_count | ≥ 1 | 1 at every corner | typical, slow, fast | inlock bench, schematic | met |
| lock_sign | ≥ 1 | 1 at every corner | typical, slow, fast | inlock bench, schematic | met |
| ref_spur | ≤ -32 dBc | −59.1 dBc (−62.3 to −59.1 over 3) | slow | inlock bench, schematic | met |
| power | ≤ 32 mW | 1.98 mW, analog blocks over the locked tail | typical | lock bench, schematic | met |
| static_phase_error | ≤ 3 ps | −0.86 ps | typical | lock bench, schematic | stretch, met |
| model_agreement_typical | ≤ 20 % | 7.86 % | typical | lock bench, schematic and model | met |
| model_agreement | ≤ 20 % | 8.03 % (3.74 to 8.03 over 3) | slow | inlock bench, schematic and model | met |
| logic_bench | ≤ 0 | 0, no known miss | typical | logic bench, RTL around the model | met |
| logic_reset | ≤ 0 | 0 | typical | reset bench, RTL | met |
| flow_route | ≤ 0 | none |  | flow | missed (pending) |
| flow_setup_slow | ≥ 0 ns | none |  | flow | missed (pending) |
| flow_hold_slow | ≥ 0 ns | none |  | flow | missed (pending) |
| flow_setup_fast | ≥ 0 ns | none |  | flow | missed (pending) |
| flow_hold_fast | ≥ 0 ns | none |  | flow | missed (pending) |
| logic_power | reported | none |  | flow | stretch, not measured |
| area_logic | reported | none |  | flow | stretch, not measured |
| area_analog | reported | 1581 um2 | typical | inlock bench, schematic | stretch, measured |

### 1.1 Lock on transistors

The lock bench runs the whole loop on transistors at typical with the logic co-simulated through d_cosim, from preset codes with a phase step of about 20 ps. Every run of the deck starts with the DCO running and settled, its drift before the loop closes held within 0.2 fine code (doc/notes/inlock-dco-start-drift.md). The kit cells at the logic's pins and the serializer's flip-flops are replaced by their input capacitance, hold resistance and delays, measured against the real cells at the same corner (doc/notes/lock-run-cost.md). The model, fitted from the bench's own characterisation and started at the DCO frequency measured in the deck, runs the same step. The settle bench runs the same step at every corner with a behavioural oscillator and divider fitted to their block benches at that corner, every other block on transistors, and loads the offset register from the smallest raw code of an open-loop sweep of FB through REF in its own deck, as the close step would (doc/notes/settle-fast-offset-register.md). The inlock bench runs ten reference cycles of the whole transistor deck from lock at every corner. The table gives their figures from the CI run.

| Figure | typical | slow | fast | Run |
|---|---|---|---|---|
| lock run: phase step, static error | 22.3 ps, −0.86 ps | | | lock, schematic |
| lock run: locked, flag set from cycle, residual | 1, 26, 3.18 ps | | | lock, schematic |
| settling run: locked, flag set from cycle | 1, 25 | 1, 21 | 1, 28 | settle, schematic with behavioural oscillator and divider |
| settling run: residual, static error | 4.52 ps, 0.58 ps | 4.77 ps, 0.69 ps | 4.02 ps, 0.95 ps | settle, schematic with behavioural oscillator and divider |
| settling run: captures valid of 48, offset register | 48, 7 | 48, 10 | 48, 4 | settle, schematic with behavioural oscillator and divider |
| ten cycles from lock: count, sign | 1, 1 | 1, 1 | 1, 1 | inlock, schematic |
| reference spur | −60.3 dBc | −59.1 dBc | −62.3 dBc | inlock, schematic |
| model against transistors | 5.65 % | 8.03 % | 3.74 % | inlock, schematic and model |

The whole transistor deck stops on a short step at 3 ps when REF and FB reach the TDC within about 2 ps of each other, and such a run is repeated at 2.5 ps and then 2 ps. In the CI run the lock bench's first open-loop start stopped at 3 ps, so the bench ran at 2.5 ps. A charge tolerance of 0.1 fC cures the stop and is used in the settle deck, whose oscillator is behavioural; in the whole deck it makes the simulated ring's frequency wander by about 1.5 MHz, so the lock and inlock decks keep the default (doc/notes/lock-time-step.md). The plots in doc/plots come from the CI run of 0a6c51e, except lock_transient.png, which is from a lock run on the lock bench of this build, and dco_phase_noise.png, which comes from a development run of benches/noise/run.py at typical (doc/notes/dco-phase-noise.md). No transistor run has a noise source, so none of their figures is random jitter.

### 1.2 Model

The model (doc/model.md) steps the loop one reference edge at a time, with the DCO's bit steps at −40, 25 and 125 °C, the TDC's rounded transfer near zero from bisected conversions at −40 and 125 °C, the divider's PH and wrap count, and the bit-true Python copy of the logic (blare/logic.py) as its only decoder and filter, with the fine-code sigma-delta modulator. Every cold start begins from the registers' reset values. Bandwidth and peaking are printed at four lock points a quarter of a fine code apart and two seeds each, with a 1 ps tone, and the ramps run from calibration at −40 °C and at 125 °C with the noise sources on. The table gives the worst of each at every corner and supply end.

| Figure | typical 0.665 V | typical 0.735 V | slow 0.665 V | slow 0.735 V | fast 0.665 V | fast 0.735 V |
|---|---|---|---|---|---|---|
| bandwidth, lowest (MHz) | 1.66 | 1.63 | 1.81 | 1.38 | 1.77 | 1.76 |
| linear loop at the mean TDC slope (MHz) | 5.39 | 5.74 | 5.08 | 5.16 | 6.07 | 6.86 |
| peaking, highest (dB) | 2.57 | 2.59 | 1.90 | 3.81 | 2.04 | 2.12 |
| code 0 at −40 and 125 °C (LSB) | 2.55, 1.32 | 2.75, 2.51 | 3.16, 1.23 | 1.41, 2.40 | 2.94, 2.41 | 3.29, 3.11 |
| lock time from reset, worse of N = 14 and 18 (µs) | 4.48 | 4.54 | 4.53 | 4.44 | 4.30 | 4.13 |
| ramp peak error (ps) | 18.7 | 16.4 | 117.1 | 109.0 | 29.0 | 26.8 |
| ramp slips, loss-of-lock flags | 0, 0 | 0, 0 | 0, 1 | 0, 1 | 0, 0 | 0, 0 |

At typical and nominal supply the integrated jitter from 10 kHz to 100 MHz is 1.48 ps rms, an estimate from the DCO's phase noise (charge kicks and .noise), the reference buffer's estimated jitter, and the TDC and fine-code quantisation of the time-domain run (doc/plots/model_phase_noise_by_source.png). Code 0 is 1.2 to 3.3 LSB wide, so the TDC's gain near zero is a fraction of its mean slope, and the loop runs at about a third of the linear loop's bandwidth and peaks (doc/notes/model-bandwidth-zero-code.md). Bandwidth and peaking stay missed until code 0 is held near one LSB. Peaking at slow 0.665 V is under 2 dB in this run only because the supply-end runs draw their noise afresh since the model's run-time change (doc/notes/model-run-cost.md); it missed at 2.20 dB before. The ramp misses at slow and fast at the medium bank's carries, and its loss-of-lock flags at slow come from the same carries (doc/notes/model-ramp-medium-carry.md). Every cold start locks with one g and one r measurement, since the close step ends near zero, the g measurement leads the phase out to 16 LSB and the trim follows a raw code one below it until lock (doc/notes/logic-cold-start-slow-g-repeat.md).

### 1.3 Blocks and logic

The table gives the block figures of the same run, at typical unless stated.

| Figure | Value | Run |
|---|---|---|
| TDC step | 2.23 ps (3.28 slow, 1.56 fast) | tdc, schematic |
| TDC zero-code width | 1.98 LSB (1.23 slow, 3.05 fast) | tdc, schematic |
| TDC offset pulse | 6.99 LSB (10.15 slow, 3.70 fast) | tdc, schematic |
| TDC usable range | ±41.8 LSB | tdc, schematic |
| TDC DNL under mismatch, worst of three seeds | 2.09 LSB | tdc_mismatch, schematic |
| DCO medium step, r | 15.0 MHz, 21.7 fine steps at −40 °C | dco, schematic |
| logic bench failures, Icarus and Verilator | 0, no known miss | logic, RTL around the model |
| outputs unknown after reset | 0 | reset, RTL in Icarus |
| analog area estimate | 1581 µm² | inlock, from the netlist |

Two faults are planted in copies of the project and caught in the same run: a coarse-search window one edge long, which the logic bench catches, and a dropped reset value, which the reset test catches. The circuit fault that must move a row of the model is not planted yet (pending fault_circuit_model, doc/notes/fault-jitter-row.md). Each block's shortest bench also ran at the four crossings of the ranges outside CI on an earlier build, and every block worked there (doc/crossings.md).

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

The table lists the benches and what each run cost in the same CI run, against the CPU budget of a run. Each bench run starts one simulation at a time, one ngspice thread, with fixed seeds, and signoff runs eight bench runs at once. Each bench's time-out is three times its budget. The runs took 13,316 CPU-s (3.70 CPU-hours) against the 5 CPU-hours of the plan, and the whole CI took 38 minutes against its 60, on a machine with no other work. Runs of the same benches made beside other work took 1.3 to 1.9 times as long.

| Bench | What it runs | CPU a run | Budget |
|---|---|---|---|
| dco | every coarse code at three medium and fine settings, fine and medium steps, at −40 and 125 °C | 90 to 127 s | 360 s |
| tdc | fine ramp over the lock codes, full-range ramp past full scale, through refbuf and tdc_reset at the reference period | 733 to 804 s | 1800 s |
| tdc_mismatch | three seeded threshold-mismatch draws at typical, a fine ramp each | 1067 s | 2700 s |
| lock | characterisation, a settled DCO start, open-loop starts, then 57 closed-loop cycles of the whole transistor deck, and the model on the same step | 1344 s | 2400 s |
| model | DCO bits and the TDC near zero at the corner's temperatures, then the model's transfer at eight lock points, cold starts, ramps from either end and, at typical, jitter | 339 to 497 s | 900 s |
| settle | characterisation and fits, an open-loop sweep through zero, then 48 closed-loop cycles with a behavioural oscillator and divider | 856 to 1185 s | 1200 s |
| inlock | characterisation, a settled DCO start, open-loop starts, then ten cycles of the whole transistor deck from lock | 562 to 686 s | 900 s |

The design review and its status are in doc/design_review.rst, and each design failure met so far has a note in doc/notes/.
