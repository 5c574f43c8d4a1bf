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

Every figure below names the run that made it. All come from schematics (leaf cells netlisted by xschem, 0.15 fF of estimated wire on every local net); nothing is drawn or extracted yet. The table is filled from the runs listed in section 4.

The table gives each row of the specification that this build measures, with its worst figure over the corners and temperatures that the row covers. The figures come from the CI run of `signoff run signoff/blare.toml` on a clean clone of this build (the dco, tdc and lock benches), all on schematics.

| Row | Limit | Worst figure | Where | Run | Status |
|---|---|---|---|---|---|
| dco_fmin | ≤ 4.375 GHz | 3.53 GHz | fast, −40 °C | dco bench, schematic | met |
| dco_fmax | ≥ 5.625 GHz | 23.5 GHz | slow, 125 °C | dco bench, schematic | met |
| dco_band_overlap | ≥ 30 % | 1487 % | fast, −40 °C | dco bench, schematic | met |
| tdc_step | ≤ 4 ps | 3.32 ps (2.27 typical, 1.61 fast) | slow | tdc bench, schematic | met |
| tdc_dnl_nominal (stretch) | ≤ 1 LSB | 1.89 LSB (0.57 typical, 0.76 slow) | fast | tdc bench, schematic | missed, gates nothing |
| lock_typical | lock flag set and held | not measured | typical | lock bench, 24 cycles in CI | open (pending) |
| lock_typical_residual | ≤ 15 ps | not measured | typical | lock bench, 24 cycles in CI | open (pending) |
| power | ≤ 32 mW | 1.86 mW | typical | lock bench, schematic | met, but from a run that did not lock |

Every other row (TDC DNL under mismatch, jitter, bandwidth, peaking, lock time, the temperature ramp, settle and inlock, the model agreement, the logic bench, the reset test and the flow) belongs to a part that is not built yet and stands on the pending list. No planted fault is written yet.

The lock bench in CI runs the whole loop on transistors with the logic co-simulated through d_cosim, from preset codes and a phase step of about 40 ps, for 24 reference cycles. In this build the loop does not settle. The phase error at the TDC falls from 40.0 ps to −4.5 ps in four cycles and then runs away at about −43 ps a cycle, with no slip of the divider count and no loss-of-lock flag, to −688 ps after 24 cycles. The codes that reach the logic do not follow the error: −8 for a feedback edge 38 ps late, then full scale +48 on every cycle while the feedback edge leads, so the filter keeps raising the frequency. A rerun that saved the TDC's outputs traced this to tdc_reset, which gives a full RST pulse only on the first CKR edge of a 3.2 ns cycle, so the TDC is never cleared after its first conversion. The fix is open (doc/notes/lock-wrong-codes.md). The plot doc/plots/lock_transient.png shows this run.

The remaining figures of the benches are given below for the typical corner unless stated. They come from the same CI run.

| Figure | Value |
|---|---|
| DCO fine step | 0.73 MHz (0.39 fast −40 °C to 1.29 slow 125 °C) |
| DCO medium step | 15.5 MHz, r = 21.3 fine steps (20.5 to 22.3 over the corners) |
| DCO frequency of coarse 31, medium 128 | 6.8 GHz slow 125 °C to 16.7 GHz fast −40 °C |
| TDC offset code at zero error | 7 (10 slow, 4 fast) |
| TDC usable range | ±41 LSB (37.6 slow, 42.9 fast) |
| TDC worst conversion time | 0.54 ns (0.81 ns slow) |
| TDC saturation past full scale | right sign, no latch, at every corner |
| Loop phase gain of one fine code | 0.201 LSB a reference cycle |

The block benches in benches/blocks (divider, retime, refbuf, outbuf) ran outside CI at typical, slow and fast and at four crossings of the ranges. The divider counts N = 14 to 18 exactly at 7.3 GHz at slow, the retime flop keeps 52 ps of setup margin at slow, and the output buffer's duty-cycle error is 0.19 % at typical (0.62 % slow) with 20 to 80 % edges of 9.0 ps.

## 2 Set-up

The project needs the tools of the machine image (ngspice 45 with its XSPICE code models and `ivlng`, xschem, Icarus Verilog, Verilator, Yosys) and the ASAP7 kit under `$PDK_ROOT`. It also needs `signoff`, the sign-off command, which judges every row of the specification from the benches' printed figures. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on the pending list, signoff/pending.

Two commands do all the work after `python3 -m venv .venv && .venv/bin/pip install -e ".[test]"`:

| Command | What it runs |
|---|---|
| `make lock` | the main job: the whole transistor loop at typical for 96 reference cycles, with the logic co-simulated (about two CPU hours) |
| `make test` | the tests: pytest, then `signoff run signoff/blare.toml` whole, then the pending list and each bench's CPU time |

`.ci/run` installs what is missing, makes the virtual environment, builds the netlists and the logic (`make all`) and runs `make test`.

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

The table lists the runs behind the figures and what each costs.

| Run | What it simulates | CPU |
|---|---|---|
| dco bench | every coarse code at three medium and fine settings, fine and medium steps, at each corner at −40 and 125 °C | 4 to 6 min a run |
| tdc bench | a fine ramp over two laps and a full-range ramp past full scale, both signs, 2 ps maximum step, four workers | about 20 min a corner |
| lock bench (CI) | DCO code search and TDC gain at the corner, open-loop starts of the whole deck to trim the fine code and place REF about 40 ps ahead of FB, then 24 closed-loop cycles, 3 ps maximum step | 41 min in the CI run |
| make lock | the same with 96 closed-loop cycles | about two hours, not completed in this build |

The whole deck holds about 950 devices and costs about 21 CPU seconds a simulated nanosecond, which is why CI runs only the first 24 cycles (doc/notes/lock-run-cost.md). No noise is simulated in any run, so none of them gives random jitter.

The design review and its status are in doc/design_review.rst, and each design failure met so far has a note in doc/notes/.
