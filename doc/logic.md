# Blare loop logic

## 1 Design

The loop logic turns each TDC conversion into new DCO codes once every reference cycle. It is synthesisable SystemVerilog in rtl/, one module a file, and runs on CKR, the inverted reference. On every rising CKR edge an input register takes SIGN, Q[15:0], LAP[2:0], DONE and PH[4:0]. The decoder sorts the held capture into one of four classes and forms a signed code, the PI filter turns the code into medium and fine codes, and the codes are registered on the next CKR edge. A lock detector watches the same code and class, and four counters count the classes. The coarse code, the DCO enable, the divider select and the divider reset come straight from the preset registers.

The table lists the modules.

| Module              | Contents                                                          |
|---------------------|-------------------------------------------------------------------|
| blare_tdc_decode    | one-of-N, group check, fat-tree encoder, capture class, offset, sign |
| blare_loop_filter   | PI filter in fixed point, hold, medium carry, clipping, rail flag |
| blare_lock_detect   | lock count, missed-conversion window, sticky loss-of-lock flag    |
| blare_logic         | input register, first-capture rule, the three blocks above, class counters, preset pass-through |
| blare_cosim         | ngspice d_cosim wrapper with the presets, simulation only         |

blare/logic.py is the bit-true Python copy of the same logic, written to read like the RTL. The TDC bench, the lock benches and the model use it, and the cocotb benches check it against the RTL.

## 2 Timing

REF rises at t = 0 and starts a conversion, which ends within 1.0 ns. CKR rises at 0.5 Tref (1.6 ns) and the input register holds the result. The code is decoded and filtered during the following cycle and the new medium and fine codes are registered on the next CKR edge, at 1.5 Tref. The latency from a REF edge to the DCO codes is therefore exactly 1.5 reference cycles plus the clock-to-output delay of the logic, about 100 ps. The observed code and class outputs are registered on the same edge as the fine code that they produced.

The loop starts on the first CKR edge that sees loop_enable high. That edge only loads the presets into the filter. The capture that it takes is ignored on the next edge, because no TDC reset preceded that conversion. The filter, the lock detector and the counters all skip it, while the observed code and class still show it. The first update therefore comes two edges after the start. The same happens after reset release, since reset clears the run state, and after every rise of loop_enable.

While the loop is stopped, and during reset, the medium and fine outputs show the preset values directly, so the DCO holds its preset codes from time zero, before the first CKR edge. Reset also holds EN low and the divider in reset, so that the ring and the divider start together, from a stopped ring, when reset is released.

## 3 Decoder

A sampler is set when the pulse passes its stage and cleared once the pulse has passed the next two stages (Granja, Time-to-Digital Converter with 0.82ps resolution in 130nm CMOS Technology, section 3.6). A good conversion therefore leaves one group of adjacent set samplers, wrapping from stage 15 to stage 0. The one-of-N stage marks the end of each group, Q[i] = 1 and Q[(i + 1) mod 16] = 0. When exactly one end is marked, the OR tree encodes it in 4 bits as pos and the decoder forms

```
raw  = 16 LAP + pos
code = SIGN ? (raw - OFFSET) : (OFFSET - raw)
```

with OFFSET an integer register equal to raw at zero input error. The offset pulse of about 6.5 LSB places zero error in the middle of a code, so every code, the zero code too, is one LSB wide. This mid-tread code is deliberate, because a mid-rise code with a mid-code offset halves the two centre codes and nearly doubles the small-signal gain. The code is 8-bit two's complement.

Every capture is given a 2-bit class. The rules below are applied in order, and the first that matches decides.

| Rule | Capture                                              | Class         | Code              |
|------|------------------------------------------------------|---------------|-------------------|
| 1    | LAP 7                                                | none (2)      | 0                 |
| 2    | DONE high with LAP 3 to 6, or DONE low with LAP 0 to 2 | corrupt (3) | 0                 |
| 3    | LAP 3 or 4                                           | saturated (1) | +48 or -48 with SIGN |
| 4    | LAP 5 or 6                                           | corrupt (3)   | 0                 |
| 5    | no sampler set                                       | saturated (1) | +48 or -48 with SIGN |
| 6    | one group of set samplers, raw >= OFFSET             | valid (0)     | as above          |
| 7    | anything else                                        | corrupt (3)   | 0                 |

Rule 7 takes two or more groups, all 16 samplers set, and a single group whose raw code lies below OFFSET. The idle TDC holds LAP 7 with SIGN 1 and DONE low, which is why LAP 7 is no conversion rather than saturation. A pulse that outlives the line past full scale can latch the ring, which leaves every sampler clear with LAP 0 and DONE high. Rule 5 reads that word as saturated with the arbiter's sign, because the small code of the wrong sign that it would otherwise give pushes the loop away from lock. Full scale lies beyond the largest valid code, 47 - OFFSET, for every offset, so the transfer curve stays monotonic into saturation.

## 4 Loop filter

The filter works in fixed point with 16 fractional bits, and all its quantities are in fine codes. It updates on valid and saturated captures and holds the integrator, the medium code and the fine code on none and corrupt ones. For a code c in LSB, each update computes

```
I' = clip(I + Ki c, 0, 64)
u  = I' + Kp c
f  = clip(floor(u), 0, 64)
```

and the fine thermometer has F[i] = 1 for i < f. Positive codes mean that FB is late, so they raise the fine code. The medium carry is decided on the integrator. When floor(I') leaves the band 8 to 56, the medium code steps by one and both I' and u move back by r, the medium step in fine codes. The table gives the three cases of an update.

| Condition                        | Medium code | Integrator       | Fine code                |
|----------------------------------|-------------|------------------|--------------------------|
| floor(I') > 56 and medium < 255  | + 1         | clip(I' - r)     | clip(floor(u - r))       |
| floor(I') < 8 and medium > 0     | - 1         | clip(I' + r)     | clip(floor(u + r))       |
| otherwise                        | held        | I'               | f                        |

The proportional path alone can therefore never carry, and full-scale codes of alternating sign leave the medium code in place. Deciding on u instead toggled the medium code on every cycle of alternating ±48 with Kp = 0.35. After a carry the integrator sits r, about 20 codes, inside the band, which gives the carry its hysteresis. The medium code never leaves 0 to 255, and the integrator never winds up while the medium bank sits at an end. The coarse code is not touched while the loop runs. The products Kp c and Ki c are formed exactly in 28 bits, so the only rounding is the floor of u. r is a preset register in this build.

The rail flag is asserted while the medium and fine codes both sit at the same end of their banks, medium 255 with fine 64 or medium 0 with fine 0. The loop then has no range left in that direction.

## 5 Lock detection

Lock is asserted once LOCK_CYCLES consecutive valid captures have held |code| <= LOCK_BOUND (0 acts as 1). Once asserted it stays until loss of lock. With lock asserted, loss of lock is flagged by a valid capture with |code| > LOSS_BOUND, by any saturated capture, or when none and corrupt captures make up MISSED_LIMIT or more of the last 16 captures. A none, corrupt or saturated capture also restarts the lock count. The loss flag clears lock and stays set until the loop is stopped or reset, while lock may be asserted again in the meantime. The four numbers are registers, listed below with their defaults.

| Register      | Bits | Default | Meaning                                               |
|---------------|------|---------|-------------------------------------------------------|
| lock_cycles   | 10   | 64      | consecutive in-bound captures needed for lock         |
| lock_bound    | 6    | 4       | largest |code| in LSB that counts toward lock         |
| loss_bound    | 6    | 24      | largest |code| in LSB that keeps lock                 |
| missed_limit  | 5    | 4       | none and corrupt captures in 16 that flag loss, 0 to 16 |

The counters count the captures of each class while the loop runs, the ignored first capture excepted. Each is 16 bits wide, stops at 65535 and is cleared only by reset.

## 6 Ports of blare_logic

The table gives the ports of the synthesisable top. The preset inputs are held in registers that the APB register block will provide, and the counters are read through it.

| Port                      | Dir | Bits | Meaning                                                    |
|---------------------------|-----|------|------------------------------------------------------------|
| ckr                       | in  | 1    | logic clock, REF inverted, rising edge active              |
| reset_n                   | in  | 1    | asynchronous reset, active low                             |
| sign, samples, lap, done  | in  | 1, 16, 3, 1 | TDC outputs SIGN, Q, LAP, DONE                      |
| phase                     | in  | 5    | divider PH, registered for the band search                 |
| divider_select            | in  | 3    | S, N = 14 + S                                              |
| coarse_preset             | in  | 5    | coarse code                                                |
| medium_preset             | in  | 8    | medium code at start                                       |
| fine_start                | in  | 23   | integrator start value, 16 fractional bits                 |
| kp, ki                    | in  | 18   | gains in fine codes per LSB, 16 fractional bits            |
| medium_step               | in  | 22   | r, medium step in fine codes, 16 fractional bits           |
| offset                    | in  | 6    | OFFSET of the decoder                                      |
| lock_cycles               | in  | 10   | LOCK_CYCLES                                                |
| lock_bound, loss_bound    | in  | 6, 6 | LOCK_BOUND, LOSS_BOUND in LSB                              |
| missed_limit              | in  | 5    | MISSED_LIMIT                                               |
| loop_enable               | in  | 1    | runs the filter, the lock detector and the counters        |
| dco_enable                | in  | 1    | EN of the DCO, held low in reset                           |
| divider_release           | in  | 1    | RSTB of the divider, held low in reset                     |
| enable                    | out | 1    | EN                                                         |
| coarse_code, medium_code  | out | 5, 8 | C, M                                                       |
| fine_thermometer          | out | 64   | F, F[i] = 1 for i < fine_code                              |
| select, divider_reset_n   | out | 3, 1 | S, RSTB                                                    |
| code                      | out | 8    | observed signed code                                       |
| capture_class             | out | 2    | observed class: valid 0, saturated 1, none 2, corrupt 3; none while stopped |
| fine_code                 | out | 7    | observed fine code, 0 to 64                                |
| rail                      | out | 1    | medium and fine codes at the same end of their banks       |
| lock, loss_of_lock        | out | 1, 1 | flags                                                      |
| count_valid, count_saturated, count_none, count_corrupt | out | 16 each | saturating class counters     |

## 7 Co-simulation wrapper

blare_cosim is the top that ngspice loads through d_cosim with simulation="ivlng". In the analog deck every bit between the logic and the analog blocks passes one kit INVx1_ASAP7_75t_R, so the wrapper inverts every sensed element except the reset, and drives complements on every element that feeds an inverter. The logic clocks on CKR rising, which is the falling edge of element 0. The d_cosim delay parameter sets the clock-to-output delay and should be 100p.

The input vector has 28 elements, in the order below. In the SPICE instance, element 0 is the first node of the input list.

| Element | Signal      | Polarity                 |
|---------|-------------|--------------------------|
| 0       | CKR         | complement               |
| 1       | SIGN        | complement               |
| 2 to 17 | Q0 to Q15   | complement               |
| 18 to 20| LAP0 to LAP2| complement               |
| 21      | DONE        | complement               |
| 22 to 26| PH0 to PH4  | complement               |
| 27      | reset       | true, active low         |

The output vector has 102 elements, in the order below. The instance must list all of them, since ngspice warns of mismatched output counts otherwise and the benches fail on that warning.

| Element   | Signal          | Polarity   |
|-----------|-----------------|------------|
| 0         | EN              | complement |
| 1 to 5    | C0 to C4        | complement |
| 6 to 13   | M0 to M7        | complement |
| 14 to 77  | F0 to F63       | complement |
| 78 to 80  | S0 to S2        | complement |
| 81        | RSTB            | complement |
| 82        | lock            | true       |
| 83        | loss of lock    | true       |
| 84 to 91  | CODE0 to CODE7  | true, two's complement |
| 92 to 98  | FINE0 to FINE6  | true       |
| 99, 100   | CLASS0, CLASS1  | true, class of the capture shown on CODE |
| 101       | RAIL            | true       |

In the Verilog source, element k of the input list is sense[27 - k] and element k of the output list is drive[101 - k]. The outputs leave through four ports, drive_0 to drive_3 of 26, 26, 25 and 25 bits, which the SPICE instance lists as one vector. The ngspice co-simulation shims cannot carry a port wider than 32 bits, and under Verilator the declared port order holds only among ports of one width class (17 to 32 bits here). The class counters are not brought out of the wrapper.

## 8 Presets

The preset registers live in the wrapper. Each is read at time zero from a plusarg in the sim_args of the d_cosim model, as a decimal integer in the register's own units, and the wrapper prints the values it took on one line that starts with `blare_cosim: presets`. A value above the register's range prints `blare_cosim: error` and stops the logic simulation, so a bench must fail on that line. With no plusargs the loop is open at mid codes, with the DCO and divider running.

| Plusarg          | Register        | Unit                         | Default            |
|------------------|-----------------|------------------------------|--------------------|
| divider_select   | divider_select  | S, 0 to 4                    | 2                  |
| coarse           | coarse_preset   | code, 0 to 31                | 16                 |
| medium           | medium_preset   | code, 0 to 255               | 128                |
| fine_start       | fine_start      | fine codes x 65536, to 64.0  | 2097152 (32.0)     |
| kp               | kp              | fine codes/LSB x 65536       | 17920 (0.273)      |
| ki               | ki              | fine codes/LSB x 65536       | 210 (0.0032)       |
| medium_step      | medium_step     | fine codes x 65536           | 1310720 (20.0)     |
| offset           | offset          | LSB, 0 to 63                 | 6                  |
| lock_cycles      | lock_cycles     | cycles, 0 to 1023            | 64                 |
| loop_enable      | loop_enable     | 0 or 1                       | 0                  |
| dco_enable       | dco_enable      | 0 or 1                       | 1                  |
| divider_release  | divider_release | 0 or 1                       | 1                  |
| lock_bound       | lock_bound      | LSB, 0 to 63                 | 4                  |
| loss_bound       | loss_bound      | LSB, 0 to 63                 | 24                 |
| missed_limit     | missed_limit    | captures in 16, 0 to 16      | 4                  |
| loop_start       | wrapper only    | CKR edges, 0 to 1023         | 0                  |

loop_start belongs to the wrapper alone. It holds loop_enable low for that many CKR edges after reset release, so that a whole-loop run can let the DCO settle before the loop closes. With loop_start K the loop starts on edge K + 1, and the first update comes on edge K + 3.

The presets line names them in the order of the table, for example

```
blare_cosim: presets divider_select=2 coarse=16 medium=128 fine_start=2097152 kp=17920 ki=210 medium_step=1310720 offset=6 lock_cycles=64 loop_enable=0 dco_enable=1 divider_release=1 lock_bound=4 loss_bound=24 missed_limit=4 loop_start=0
```

The default gains suit a loop gain g of 0.26 LSB per fine code and cycle (1 MHz fine step, 2.5 ps LSB, N = 16), where Kp g = 0.07 and Ki g = (Kp g)^2 / 6. A bench that runs at a corner sets the gains from its own measured g. For example, the behavioural loop deck starts the loop at mid codes with a TDC offset of 5:

```
.model logic_model d_cosim simulation="ivlng" delay=100p
+ sim_args=["blare_cosim.vvp" "+loop_enable=1" "+divider_select=2" "+coarse=16"
+ "+medium=128" "+fine_start=2097152" "+kp=17920" "+ki=210" "+medium_step=1310720"
+ "+offset=5" "+lock_cycles=64"]
```

`make logic` builds build/logic/blare_cosim.vvp with Icarus, and the deck needs that file in its run folder. `make lint` runs Verilator with -Wall over the wrapper and over the synthesisable top, and both are clean. The waivers are on the held PH, which no block reads until the band search is built, and on the class counters inside the wrapper.

## 9 Python copy

blare/logic.py holds the decoder, the filter, the lock detector and the logic top in Python, bit for bit. The table lists what it provides.

| Name                                      | Meaning                                                      |
|-------------------------------------------|--------------------------------------------------------------|
| classify(sign, samples, lap, done, offset) | class, raw and code of one capture, samples with Q[i] in bit i and lap as an integer |
| Capture                                   | frozen result: kind ("valid", "saturated", "none", "corrupt"), raw (valid only, else None), code (0 for none and corrupt), number (the 2-bit class) |
| samples_for(raw)                          | sampler word of a conversion that ends at raw, furthest sampler and the one behind it set |
| Filter                                    | PI filter, step(code, update) returns the medium and fine codes |
| LockDetect                                | lock detector, step(capture, take) returns lock and loss of lock |
| Logic, Registers                          | blare_logic edge by edge, with its preset registers          |

classify raises ValueError on an input outside its range, so a garbled capture is never classed.

## 10 Verification

The cocotb benches in tests/logic/ run under Icarus from pytest (`pytest tests/logic`), each in its own build folder. They check the RTL against blare/logic.py and against known answers worked by hand. The table lists the benches.

| Bench              | Cases                                                                                 |
|--------------------|---------------------------------------------------------------------------------------|
| bench_decode       | every valid raw code of both signs at three offsets, known answers, wrap from 15 to 0, the latched-ring word, LAP 3 and 4, LAP 7 idle, two groups, a stale group plus a new one, LAP 5 and 6, DONE disagreeing with LAP, all samplers set, raw below the offset, offset sweep, 3000 random words, all 65536 sampler words at LAP 1 and every 97th at the other laps, each against the copy |
| bench_filter       | first update of both signs, step responses, carry up and down with r, a proportional excursion that does not carry, alternating ±48 without chatter, hold, clipping at both ends of both banks, rail flag, preset hold, 1200 random codes |
| bench_lock_detect  | lock after exactly LOCK_CYCLES, the count of 64, only valid captures counting, hold up to 24, loss on 25 of both signs, loss on one saturated capture, loss on 4 misses in 16, misses spread over 17 captures, the three registers, a skipped capture, clearing |
| bench_logic        | first capture ignored after reset and after each rise of loop_enable, hold on none and every kind of corrupt capture, saturated captures driving the filter, saturating counters, lock registers, 4000 random edges against Logic with registers, enable and reset changed at random |
| bench_cosim        | no unknown output through reset, presets and class at their elements, 1.5-cycle latency with the first capture skipped, sensed element order, each class on its elements, 600 random captures against Logic, active-low reset element |
| bench_cosim_rail   | the RAIL element rising and falling with medium 0                                    |
| bench_captures     | every word of each tests/cases/tdc_captures_*.csv against the copy at offsets 0 and 6 |

Plusarg handling is tested by running the wrapper under vvp with good, missing and out-of-range values, and tests/logic/test_blare_logic.py gives known answers of the copy alone. Each of the planted slips below was caught by at least one bench when applied to a copy of the RTL: the carry decided on u (each direction), the first capture taken, the latched-ring word decoded as valid, no hold on none and corrupt, saturation not counted as loss, the class bits swapped in the output vector, counters that wrap, a fixed lock bound, the DONE rule off by one lap, raw equal to the offset classed corrupt, a rail flag of crossed ends, the ignored capture counted, LAP 7 as saturation, groups ORed, corrupt captures left out of the missed window, LAP 5 as saturation, RAIL driven by lock, Kp doubled, the decoder sign swapped, a loss window of 17 and the fine thermometer reversed.

## 11 Behavioural closed loop

benches/lock/loop_behavioural.sp closes the loop around the co-simulated logic before the transistor blocks exist. A Verilog stand-in, compiled by Verilator and loaded as a second d_cosim instance, holds a DCO whose frequency follows the codes (1 MHz a fine code, 20 MHz a medium code), the divide-by-N with its retiming and a TDC that converts the REF-to-FB interval with a 2.5 ps LSB and a 6.5 LSB offset pulse into SIGN, Q, LAP and DONE. Past full scale the stand-in gives LAP 3 with DONE low. REF and CKR come from PULSE sources in the deck. Every bit between the logic and the stand-in passes a dac_bridge to an analog node and an adc_bridge back, in the complemented polarity of the real deck.

`make loop_behavioural` runs it (benches/lock/loop_behavioural.py). The script compiles the stand-in, runs ngspice in build/work/logic/loop_behavioural/, reads the REF and FB crossings, prints the error, code and class of every cycle, and checks every code against the TDC transfer of the measured interval. It fails on any ngspice or wrapper error, a slip, a wrong code, a capture that is not valid, a loss of lock, or no lock at the end. The run starts 40 ps late from mid codes, with the DCO 0.4 MHz slow of 5 GHz, and lasts 480 ns (4 ps maximum step). The table gives its figures.

| Figure                                   | Value   |
|------------------------------------------|---------|
| first errors (cycles 0, 10, 20, 40)      | 40.0, 25.1, 13.2, 3.3 ps |
| last cycle outside 5 ps of the final mean| 33      |
| static error, last 32 cycles             | 1.10 ps |
| residual, last 32 cycles                 | 0.65 ps |
| codes that differ from the TDC transfer  | 0       |
| captures that are not valid              | 0       |
| slips                                    | 0       |
| lock asserted                            | cycle 85 |
| loss of lock                             | none    |
| run time, compile and ngspice            | 48 s    |

A pytest case runs the bench, checks every fine code against the Python filter fed with the observed codes, the first skipped, and checks the first errors against a Python model of the same loop. The residual is a limit cycle of about one LSB as the fine code steps between 32 and 33.

## 12 Limitations

This build has no band-search sequencer, no APB register block and no offset trim. PH is registered but not yet used, the filter is not yet driven from PH while captures are not valid, and r is not re-estimated after a carry. The wrapper is tested under Icarus only. Under ngspice, d_cosim drops an output change that another change from the same instance follows within its delay parameter. The logic changes all its outputs in one Verilog time step, so it is not affected, but a stand-in must not emit clocks beside its own FB. Two Icarus instances cannot share one ngspice process, and a second d_cosim instance needs its own irreversible number.
