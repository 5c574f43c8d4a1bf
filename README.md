# Blare

Blare is a 5.0 GHz integer-N all-digital PLL that makes the half-rate transmit clock of a 10 Gb/s serializer from a 312.5 MHz reference. It is a pre-layout design on the ASAP7 low-threshold FinFET models at 0.7 V ±5 % and −40 to 125 °C. Its phase detector is a bipolar, inverter-based pulse-shrinking TDC: an arbiter takes the sign of the reference-to-feedback error, an offset pulse of about 6.5 LSB is added so that zero error still converts, and the pulse recirculates through 16 inhomogeneous stages a lap, each shrinking it by one LSB, while a 3-bit TSPC ripple counter counts the laps. Synthesised logic at the reference rate decodes the code, filters it and drives the capacitor banks of a three-stage pseudo-differential ring DCO. A TSPC 2/3 prescaler with program and swallow counters divides by N = 14 + S, and a TSPC retiming flop aligns the feedback edge to a DCO edge.

```
REF_IN -> refbuf -REF-> +-------+  SIGN, Q[15:0], LAP[2:0], DONE
                        |  tdc  |----------------------------+
            +--FB------>+-------+                            v
            |                                     +---------------------+
         retime <-TC- divider(2/3, P=7, S) <-+    |  logic (SV, CKR)    |
            ^                 | PH[4:0] ---------->  decode, PI filter, |
            +------ CKV ------+------------------+|  lock detect        |
                                                 |+---------------------+
  coarse[4:0], medium[7:0], fine[63:0] --> dco --CKV--> outbuf --> serializer clock pins
```

## 1 Results

Every figure below names the run that made it. All come from schematics: leaf cells netlisted by xschem, with 0.15 fF of estimated wire on every local net. Nothing is drawn or extracted yet, and no figure comes from a model, which is not built yet. The figures in this section come from one CI run of `signoff run signoff/blare.toml` on a clean clone of commit 6ad6845 with an empty HOME (pytest 336 passed, the dco, tdc and lock benches, 31 minutes on 8 cores). doc/results.md holds every figure of that run, written from signoff's report by tools/results.py (`make record`). The run ended SIGNOFF OPEN: 7 of the 28 rows of the specification passed, and every failure is on the pending list.

| Row | Limit | Worst figure | Where | Run | Status |
|---|---|---|---|---|---|
| dco_fmin | ≤ 4.375 GHz | 3.52 GHz | fast, −40 °C | dco bench, schematic | met |
| dco_fmax | ≥ 5.625 GHz | 23.8 GHz | slow, 125 °C | dco bench, schematic | met |
| dco_band_overlap | ≥ 30 % | 1486 % | fast, −40 °C | dco bench, schematic | met |
| tdc_step | ≤ 4 ps | 3.28 ps (2.23 typical, 1.56 fast) | slow | tdc bench, schematic | met |
| tdc_dnl_nominal (stretch) | ≤ 1 LSB | 2.28 LSB (0.98 typical, 0.73 slow) | fast | tdc bench, schematic | missed, gates nothing |
| lock_typical | lock flag set and held | locked | typical | lock bench, schematic | met |
| lock_typical_residual | ≤ 15 ps | 0.58 ps | typical | lock bench, schematic | met |
| power | ≤ 32 mW | 1.97 mW, analog blocks over the locked tail | typical | lock bench, schematic | met |
| static_phase_error (stretch) | ≤ 3 ps | 3.92 ps | typical | lock bench, schematic | missed, gates nothing |

Every other row (TDC DNL under mismatch, jitter, bandwidth, peaking, lock time, the temperature ramp, settle and inlock at every corner, the model agreement, the logic bench, the reset test and the flow) belongs to a part that is not built yet and stands on the pending list. No planted fault is written yet.

### 1.1 Lock at typical

The lock bench runs the whole loop on transistors at typical: refbuf, tdc_reset, the TDC, the divider, retime, the DCO and the output buffer, with the logic co-simulated through d_cosim. The kit cells at the logic's pins and the serializer's flip-flops are replaced by their input capacitance, hold resistance and delays, which benches/lock/pin_loads.py measures against the real cells at the same corner (doc/notes/lock-run-cost.md). The bench first finds the DCO codes at the corner (coarse, medium and fine for 5.0 GHz) and the TDC's step and offset code, sets the preset gains from the measured oscillator gain (Kp·g = 0.07, Ki·g = (Kp·g)²/6), and trims the fine code in two open-loop starts of the whole deck. It then places REF so that the first edge that the loop acts on leads FB by about 20 ps. The design review of the first loop asked for about 20 ps rather than 40 ps, which settles within about 23 cycles where 40 ps needs over 60. The logic closes the loop on the fifth CKR edge and runs 57 reference cycles.

| Figure (CI run of 6ad6845) | Value |
|---|---|
| Phase step at the TDC | 20.1 ps |
| Cycle after which every error stays within 10 ps of the static error | 8 |
| Cycle at which the lock flag (window 16 cycles) sets, and held after it | 25 |
| Residual, largest deviation from the mean over the last 32 cycles | 0.58 ps |
| Static error, the mean over the last 32 cycles | 3.92 ps |
| Slips, loss-of-lock flags | 0, 0 |
| Captures: valid, saturated, no conversion, corrupt | 57, 0, 0, 0 |
| Supply power of the analog blocks over the locked tail | 1.97 mW |
| CPU time of the bench | 1607 s |

The static error of about 4 ps sits inside the TDC's zero code: in the tail the code that the logic reads is 0, with an occasional +1 that moves the fine code by one, so the error rests at the upper edge of code 0. The offset trim, not built yet, is to centre the zero code. The plot doc/plots/lock_transient.png shows this run. The run has no noise source, so its residual is not a random jitter figure.

### 1.2 Block figures

The remaining figures of the benches are given for typical unless stated. They come from the same CI run.

| Figure | Value |
|---|---|
| DCO fine step | 0.69 MHz at −40 °C, 0.77 MHz at 125 °C (0.39 fast −40 °C to 1.28 slow 125 °C) |
| DCO medium step | 15.2 MHz, r = 22.0 fine steps (21.0 to 22.9 over the corners) |
| Coarse code nearest 5.0 GHz at mid medium and fine | 20 at −40 °C (5.08 GHz), 22 at 125 °C; 7 fast −40 °C to 28 slow 125 °C |
| Medium span of the coarse band nearest 4.375 GHz, up and down from mid | +50 % and −25 % at −40 °C; +24 % and −17 % at fast −40 °C, the smallest |
| TDC offset code at zero error | 7 (10 slow, 4 fast) |
| TDC usable range | ±41.8 LSB (38.5 slow, 43.6 fast) |
| TDC INL | 1.06 LSB (0.98 slow, 1.69 fast) |
| TDC worst conversion time | 0.54 ns (0.81 ns slow) |
| TDC saturation past full scale | right sign, no latch, at every corner |
| TDC invalid conversions inside the range, codes that run back | 0 and 0 at every corner |

The tdc bench also ran once at slow-cold (ss, 0.665 V, −40 °C) outside CI: step 3.11 ps, DNL 2.08 LSB (doc/notes/tdc-bench-runs.md). The block benches in benches/blocks (divider, retime, refbuf, outbuf) ran outside CI at typical, slow and fast and at four crossings of the ranges, in the build of the first loop; those cells have not changed since. The divider counts N = 14 to 18 exactly at 7.3 GHz at slow, the retime flop keeps 52 ps of setup margin at slow, and the output buffer's duty-cycle error is 0.19 % at typical (0.62 % slow) with 20 to 80 % edges of 9.0 ps.

The plots in doc/plots come from the same CI run: the tuning curves at typical, −40 °C (dco_tuning.png), the TDC transfer curve at typical (tdc_transfer.png) and the lock transient (lock_transient.png).

## 2 Set-up

The project needs the tools of the machine image (ngspice 45 with its XSPICE code models and `ivlng`, xschem, Icarus Verilog, Verilator, Yosys) and the ASAP7 kit under `$PDK_ROOT`. It also needs `signoff`, the sign-off command, which judges every row of the specification from the benches' printed figures. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on the pending list, signoff/pending.

Two commands do all the work after `python3 -m venv .venv && .venv/bin/pip install -e ".[test]"`:

| Command | What it runs |
|---|---|
| `make lock` | the main job: the whole transistor loop locking at typical, with the logic co-simulated (`signoff sim signoff/blare.toml lock --corner typical`, about 27 CPU-minutes) |
| `make test` | the tests: pytest, then `signoff run signoff/blare.toml` whole, then the pending list and each bench's CPU time |

`.ci/run` installs what is missing, makes the virtual environment, builds the netlists and the logic (`make all`) and runs `make test`. After a whole run, `make record` writes doc/results.md from signoff's report, with the commit that it ran on.

## 3 Layout of the sources

The table lists where each part lives.

| Path | Contents |
|---|---|
| xschem/cells/ | leaf cells, one block a file, with the reason for each size beside the device |
| spice/ | hand-written assemblies: dco, tdc, divider and the analog top blare |
| rtl/ | loop logic in SystemVerilog and its d_cosim wrapper (doc/logic.md) |
| benches/ | the dco, tdc and lock benches, block benches and the behavioural loop |
| blare/ | Python package: measurements (DNL and INL, edge errors, lock figures, power) and DCO tuning analysis |
| tests/ | pytest suites, cocotb benches of the logic, test cases |
| signoff/ | configuration, the locked limits and the pending list |
| doc/ | design review record, logic description, design notes, plots |

## 4 Runs

The table lists the runs behind the figures and what each cost in the CI run of 6ad6845. The benches run in parallel, one ngspice thread each, with fixed seeds.

| Run | What it simulates | CPU |
|---|---|---|
| dco bench | every coarse code at three medium and fine settings, fine and medium steps, at each corner at −40 and 125 °C | 122 to 168 s a run |
| tdc bench | a fine ramp over two laps and a full-range ramp past full scale, both signs, conversions 1.5 ns apart, through refbuf and tdc_reset, two workers | 1063 to 1294 s a corner |
| lock bench | DCO code search and TDC step at the corner, pin loads, two open-loop starts of the whole deck, then 57 closed-loop cycles (about 190 ns) with a 3 ps maximum step | 1607 s |

Without the kit cells at the logic's pins and the serializer's flip-flops the whole deck holds 541 transistors and costs about 4.7 CPU seconds a simulated nanosecond in open loop, against 14 with them (doc/notes/lock-run-cost.md). No noise is simulated in any run, so none of them gives random jitter.

The design review and its status are in doc/design_review.rst, and each design failure met so far has a note in doc/notes/.
