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

RESULTS_TABLE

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

RUNS_SECTION
