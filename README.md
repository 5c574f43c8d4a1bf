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

The figures of this section come from one CI run, `.ci/run` on a clean clone of commit 78f6f6c with an empty HOME (618 pytest cases passed, then `signoff run signoff/blare.toml` whole, 51 minutes on 8 cores). doc/results.md holds every figure of that run, written from signoff's report by tools/results.py (`make record`). The run ended SIGNOFF FAIL: 18 of the 28 rows of the specification passed, and two failures were not on that commit's pending list. The settle bench stopped at every corner, because the divider's block bench no longer printed the reset figures that it checked, and the model missed the inlock run at slow by 40.7 % against 20 %. Both now stand on signoff/pending, and the settle bench is mended in a later commit but has not passed a whole run. Every other failure was on the pending list. The run column says where each figure comes from: the schematic (leaf cells netlisted by xschem with 0.15 fF of estimated wire on every local net) or the model fitted to schematic block benches at the same corner. Nothing is drawn or extracted yet.

| Row | Limit | Worst figure | Where | Run | Status |
|---|---|---|---|---|---|
| dco_fmin | ≤ 4.375 GHz | 3.526 GHz (1.159 to 3.526 over 6) | fast temp=-40 | dco bench, schematic | met |
| dco_fmax | ≥ 5.625 GHz | 23.82 GHz (23.82 to 42.76 over 6) | slow temp=125 | dco bench, schematic | met |
| dco_band_overlap | ≥ 30 % | 1486 % (1486 to 1496 over 6) | fast temp=-40 | dco bench, schematic | met |
| tdc_step | ≤ 4 ps | 3.279 ps (1.561 to 3.279 over 3) | slow | tdc bench, schematic | met |
| tdc_dnl_mismatch | ≤ 1 LSB | 2.089 LSB | typical | tdc_mismatch bench, schematic | missed (pending) |
| tdc_dnl_nominal | ≤ 1 LSB | 2.283 LSB (0.7271 to 2.283 over 3) | fast | tdc bench, schematic | stretch, missed |
| jitter | ≤ 5 ps | 0.7346 ps | typical | model bench, model | met |
| jitter_stretch | ≤ 4 ps | 0.7346 ps | typical | model bench, model | stretch, met |
| bandwidth | ≥ 3 and ≤ 8 MHz | 11.21 MHz (6.279 to 11.21 over 6) | typical vdd=0.665 | model bench, model | missed (pending) |
| peaking | ≤ 2 dB | 1.741 dB (0.317 to 1.741 over 6) | slow vdd=0.665 | model bench, model | met |
| lock_time | ≤ 5 us | 4.304 us (3.776 to 4.304 over 6) | slow vdd=0.665 | model bench, model | met |
| ramp_slips | ≤ 0 | 0 (0 to 0 over 6) | typical vdd=0.665 | model bench, model | met |
| ramp_lol | ≤ 0 | 0 (0 to 0 over 6) | typical vdd=0.665 | model bench, model | met |
| ramp_phase_error | ≤ 25 ps | 55.5 ps (12.95 to 55.5 over 6) | slow vdd=0.735 | model bench, model | missed (pending) |
| lock_typical | ≥ 1 | 1 | typical | lock bench, schematic | met |
| lock_typical_residual | ≤ 15 ps | 0.5035 ps | typical | lock bench, schematic | met |
| lock_settle | ≥ 1 | none |  | settle bench, schematic with behavioural oscillator and divider | error: the run stopped (see above) |
| lock_count | ≥ 1 | 1 (1 to 1 over 3) | typical | inlock bench, schematic | met |
| lock_sign | ≥ 1 | 1 (1 to 1 over 3) | typical | inlock bench, schematic | met |
| ref_spur | ≤ -32 dBc | -60.32 dBc (-64.61 to -60.32 over 3) | slow | inlock bench, schematic | met |
| power | ≤ 32 mW | 1.979 mW | typical | lock bench, schematic | met |
| static_phase_error | ≤ 3 ps | 4.125 ps | typical | lock bench, schematic | stretch, missed |
| model_agreement_typical | ≤ 20 % | 17.77 % | typical | lock bench, schematic | met |
| model_agreement | ≤ 20 % | 40.7 % (1.72 to 40.7 over 3) | slow | inlock bench, schematic | missed, not on the run's pending list |
| logic_bench | ≤ 0 | 0 | typical | logic bench, RTL around the model | met |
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

The lock bench runs the whole loop on transistors at typical with the logic co-simulated through d_cosim, from preset codes with a phase step of about 20 ps. The kit cells at the logic's pins and the serializer's flip-flops are replaced by their input capacitance, hold resistance and delays, measured against the real cells at the same corner (doc/notes/lock-run-cost.md). The model, fitted from the bench's own characterisation, runs the same step, and the bench compares the two cycle by cycle. The settle bench runs the same step at every corner with a behavioural oscillator and divider fitted to their block benches at that corner, every other block on transistors. The inlock bench runs ten reference cycles of the whole transistor deck from lock at every corner. The table gives their figures.

| Figure | typical | slow | fast | Run |
|---|---|---|---|---|
| lock flag set and held from cycle | 25 | | | lock, schematic |
| residual over the last 32 cycles | 0.50 ps | | | lock, schematic |
| static error | 4.13 ps | | | lock, schematic |
| model against transistors | 17.8 % of the step | | | lock, schematic and model |
| supply power over the locked tail | 1.98 mW | | | lock, schematic |
| settling run | stopped at every corner in this run (see above) | | | settle, schematic with behavioural oscillator and divider |
| ten cycles from lock: count, sign | 1, 1 | 1, 1 | 1, 1 | inlock, schematic |
| reference spur | -64.6 dBc | -60.3 dBc | -63.5 dBc | inlock, schematic |
| model against transistors | 1.7 % | 40.7 % | 5.5 % | inlock, schematic and model |

The static error of the lock run sits inside the TDC's zero code. The offset trim needs 256 locked cycles and the run holds about 32, so the stretch row of static phase error stays missed. The plots in doc/plots come from the same run: the lock transient with the model's response beside it (lock_transient.png), the tuning curves at typical, −40 °C (dco_tuning.png), the TDC transfer at typical (tdc_transfer.png) and the phase noise by source (model_phase_noise_by_source.png). dco_phase_noise.png comes from a development run of benches/noise/run.py at typical (doc/notes/dco-phase-noise.md). No transistor run has a noise source, so none of their figures is random jitter.

### 1.2 Model

The model (doc/model.md) steps the loop one reference edge at a time, with the DCO's bit steps at −40, 25 and 125 °C, the TDC's curve and zero-code width at −40 and 125 °C, the divider's PH and wrap count, and the bit-true Python copy of the logic (blare/logic.py) as its only decoder and filter. Its model bench characterises those blocks at each corner and supply end and prints the figures below. The jitter comes from the DCO's phase noise, estimated from 48 charge kicks and .noise at 32 bias points across the cycle, the reference buffer's estimated jitter, and the TDC and fine-code quantisation of the time-domain run (doc/notes/dco-phase-noise.md, doc/plots/model_phase_noise_by_source.png). It is an estimate from simulated sensitivities and device noise.

| Figure | typical 0.665 V | typical 0.735 V | slow 0.665 V | slow 0.735 V | fast 0.665 V | fast 0.735 V |
|---|---|---|---|---|---|---|
| bandwidth (MHz) | 11.21 | 6.85 | 10.73 | 10.94 | 6.66 | 6.28 |
| linear loop at the mean TDC slope (MHz) | 4.23 | 4.31 | 4.23 | 4.47 | 4.19 | 4.27 |
| peaking (dB) | 0.32 | 0.78 | 1.74 | 0.87 | 0.39 | 0.52 |
| trimmed zero code (LSB) | 0.12 | 0.29 | 0.07 | 0.15 | 0.23 | 0.37 |
| lock time from cold start (µs) | 4.22 | 3.78 | 4.30 | 4.28 | 3.81 | 3.85 |
| ramp peak error (ps) | 17.6 | 13.0 | 30.3 | 55.5 | 27.9 | 30.9 |
| ramp slips, loss-of-lock flags | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |

At typical and nominal supply the integrated jitter from 10 kHz to 100 MHz is 0.73 ps rms. The bandwidth misses where the trimmed zero code is narrow: the offset pulses of a late and an early edge are not whole numbers of LSB, so the small-signal gain in lock follows the zero code and the noise, not the measured gain (doc/notes/model-bandwidth-zero-code.md). The ramp misses at slow and fast at the medium bank's uneven carries (doc/notes/model-ramp-medium-carry.md). Both stand on the pending list with their attempts.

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
| logic bench failures, Icarus and Verilator | 0 of 30 cases | logic, RTL around the model |
| outputs unknown after reset | 0 | reset, RTL in Icarus |
| analog area estimate | 1581 µm² | inlock, from the netlist |

Two faults are planted in copies of the project and caught: a coarse-search window one edge long, which the logic bench catches, and a dropped reset value, which the reset test catches.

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

The table lists the benches and what each run cost in the same CI run, against the CPU budget of a run. The benches run in parallel, one ngspice thread each, with fixed seeds.

| Bench | What it runs | CPU a run | Budget |
|---|---|---|---|
| dco | every coarse code at three medium and fine settings, fine and medium steps, at −40 and 125 °C | 189 to 254 s | 360 s |
| tdc | fine ramp over the lock codes, full-range ramp past full scale, through refbuf and tdc_reset at the reference period | 1197 to 1423 s | 1800 s |
| tdc_mismatch | three seeded threshold-mismatch draws at typical, a fine ramp each | 1542 s | 2700 s |
| lock | characterisation, open-loop starts, then 57 closed-loop cycles of the whole transistor deck, and the model on the same step | 1721 s | 2400 s |
| model | DCO bits and TDC curve at the corner's temperatures, then the model's transfer, cold starts, ramps and, at typical, jitter | 400 to 516 s | 900 s |
| settle | characterisation and fits, then 48 closed-loop cycles with a behavioural oscillator and divider | stopped before printing, every run | 1200 s |
| inlock | characterisation, open-loop starts, then ten cycles of the whole transistor deck from lock | 785 to 976 s | 900 s |

The design review and its status are in doc/design_review.rst, and each design failure met so far has a note in doc/notes/.
