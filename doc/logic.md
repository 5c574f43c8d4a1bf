# Blare loop logic

## 1 Design

The loop logic turns each TDC conversion into new DCO codes once every reference cycle. It is synthesisable SystemVerilog in rtl/, one module a file, and runs on CKR, the inverted reference. On every rising CKR edge an input register takes SIGN, Q[15:0], LAP[2:0], DONE and PH[4:0]. The decoder forms a signed code from the held samplers, the PI filter turns the code into medium and fine codes, and the codes are registered on the next CKR edge. A lock detector watches the same code. The coarse code, the DCO enable, the divider select and the divider reset come straight from the preset registers.

The table lists the modules.

| Module              | Contents                                                          |
|---------------------|-------------------------------------------------------------------|
| blare_tdc_decode    | one-of-N, fat-tree encoder, offset subtraction, sign, full scale  |
| blare_loop_filter   | PI filter in fixed point, medium carry, clipping                  |
| blare_lock_detect   | lock count, sticky loss-of-lock flag                              |
| blare_logic         | input register, the three blocks above, preset pass-through       |
| blare_cosim         | ngspice d_cosim wrapper with the presets, simulation only         |

## 2 Timing

REF rises at t = 0 and starts a conversion, which ends within 1.0 ns. CKR rises at 0.5 Tref (1.6 ns) and the input register holds the result. The code is decoded and filtered during the following cycle and the new medium and fine codes are registered on the next CKR edge, at 1.5 Tref. The latency from a REF edge to the DCO codes is therefore exactly 1.5 reference cycles plus the clock-to-output delay of the logic, about 100 ps. The observed code output is registered on the same edge as the fine code that it produced.

The loop starts on the first CKR edge that sees loop_enable high. That edge only loads the presets into the filter, so the first update comes one edge later. While the loop is stopped, and during reset, the medium and fine outputs show the preset values directly, so the DCO holds its preset codes from time zero, before the first CKR edge. Reset also holds EN low and the divider in reset, so that the ring and the divider start together, from a stopped ring, when reset is released.

## 3 Decoder

A sampler is set when the pulse passes its stage and cleared once the pulse has passed the next two stages (Granja, Time-to-Digital Converter with 0.82ps resolution in 130nm CMOS Technology, section 3.6). At most two adjacent samplers are then high, wrapping from stage 15 to stage 0. The one-of-N stage picks the furthest one, pos = i where Q[i] = 1 and Q[(i + 1) mod 16] = 0, and an OR tree encodes it in 4 bits. The decoder then forms

```
raw  = 16 LAP + pos
code = SIGN ? (raw - OFFSET) : (OFFSET - raw)
```

with OFFSET an integer register equal to raw at zero input error. The offset pulse of about 6.5 LSB places zero error in the middle of a code, so every code, the zero code too, is one LSB wide. This mid-tread code is deliberate, because a mid-rise code with a mid-code offset halves the two centre codes and nearly doubles the small-signal gain.

When DONE is low, or LAP reads 3 or more, the code is full scale, +48 or -48 with the arbiter's sign. Full scale lies beyond the largest in-range code, 47 - OFFSET, for every offset, so the transfer curve stays monotonic into saturation. The code is 8-bit two's complement.

## 4 Loop filter

The filter works in fixed point with 16 fractional bits, and all its quantities are in fine codes. For a code c in LSB, each update computes

```
I' = clip(I + Ki c, 0, 64)
u  = I' + Kp c
f  = clip(floor(u), 0, 64)
```

and the fine thermometer has F[i] = 1 for i < f. Positive codes mean that FB is late, so they raise the fine code. When f leaves the band 8 to 56, the medium code steps by one and both I' and u move back by r, the medium step in fine codes. The table gives the three cases of an update.

| Condition                  | Medium code | Integrator       | Fine code                |
|----------------------------|-------------|------------------|--------------------------|
| f > 56 and medium < 255    | + 1         | clip(I' - r)     | clip(floor(u - r))       |
| f < 8 and medium > 0       | - 1         | clip(I' + r)     | clip(floor(u + r))       |
| otherwise                  | held        | I'               | f                        |

The medium code therefore never leaves 0 to 255, and the integrator never winds up while the medium bank sits at an end. The coarse code is not touched while the loop runs. The products Kp c and Ki c are formed exactly in 28 bits, so the only rounding is the floor of u.

## 5 Lock detection

Lock is asserted once |code| <= 4 has held for LOCK_CYCLES consecutive cycles (64 by default, and 0 acts as 1). Once asserted it stays until loss of lock. Loss of lock is flagged when, with lock asserted, a cycle with DONE high carries |code| > 24, or DONE has been low on 4 of the last 16 cycles. A cycle with DONE low carries a full-scale code, so it counts only toward the window rule. The loss flag clears lock and stays set until the loop is stopped or reset, while lock may be asserted again in the meantime.

## 6 Ports of blare_logic

The table gives the ports of the synthesisable top. The preset inputs are held in registers that the APB register block will provide.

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
| loop_enable               | in  | 1    | runs the filter and the lock detector                      |
| dco_enable                | in  | 1    | EN of the DCO, held low in reset                           |
| divider_release           | in  | 1    | RSTB of the divider, held low in reset                     |
| enable                    | out | 1    | EN                                                         |
| coarse_code, medium_code  | out | 5, 8 | C, M                                                       |
| fine_thermometer          | out | 64   | F, F[i] = 1 for i < fine_code                              |
| select, divider_reset_n   | out | 3, 1 | S, RSTB                                                    |
| code                      | out | 8    | observed signed code                                       |
| fine_code                 | out | 7    | observed fine code, 0 to 64                                |
| lock, loss_of_lock        | out | 1, 1 | flags                                                      |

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

The output vector has 99 elements, in the order below.

| Element  | Signal          | Polarity   |
|----------|-----------------|------------|
| 0        | EN              | complement |
| 1 to 5   | C0 to C4        | complement |
| 6 to 13  | M0 to M7        | complement |
| 14 to 77 | F0 to F63       | complement |
| 78 to 80 | S0 to S2        | complement |
| 81       | RSTB            | complement |
| 82       | lock            | true       |
| 83       | loss of lock    | true       |
| 84 to 91 | CODE0 to CODE7  | true, two's complement |
| 92 to 98 | FINE0 to FINE6  | true       |

In the Verilog source, element k of the input list is sense[27 - k] and element k of the output list is drive[98 - k]. The outputs leave through four ports, drive_0 to drive_3 of 25, 25, 25 and 24 bits, which the SPICE instance lists as one vector. The ngspice co-simulation shims cannot carry a port wider than 32 bits, and under Verilator the declared port order holds only among ports of one width class (17 to 32 bits here).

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

The default gains suit a loop gain g of 0.26 LSB per fine code and cycle (1 MHz fine step, 2.5 ps LSB, N = 16), where Kp g = 0.07 and Ki g = (Kp g)^2 / 6. A bench that runs at a corner sets the gains from its own measured g. For example, the behavioural loop deck starts the loop at mid codes with a TDC offset of 5:

```
.model logic_model d_cosim simulation="ivlng" delay=100p
+ sim_args=["blare_cosim.vvp" "+loop_enable=1" "+divider_select=2" "+coarse=16"
+ "+medium=128" "+fine_start=2097152" "+kp=17920" "+ki=210" "+medium_step=1310720"
+ "+offset=5" "+lock_cycles=64"]
```

`make logic` builds build/logic/blare_cosim.vvp with Icarus, and the deck needs that file in its run folder. `make lint` runs Verilator with -Wall over the wrapper and over the synthesisable top, and both are clean. The one waiver is on the held PH, which no block reads until the band search is built.

## 9 Verification

The cocotb benches in tests/logic/ run under Icarus from pytest (`pytest tests/logic`), each in its own build folder. They check the RTL against a bit-true Python reference of the same equations (tests/logic/logic_reference.py) and against known answers worked by hand. The table lists the benches.

| Bench              | Cases                                                                                 |
|--------------------|---------------------------------------------------------------------------------------|
| bench_decode       | every raw code of both signs at three offsets, known answers, wrap from 15 to 0, DONE low, LAP of 3 with DONE, offset sweep, 2000 random sampler words with bubbles |
| bench_filter       | first update known answers of both signs, step responses, carry up and down with r, clipping at both ends of both banks, preset hold, 1200 random codes |
| bench_lock_detect  | lock after exactly LOCK_CYCLES, the count of 64, hold up to 24, loss on 25 of both signs, loss on 4 misses in 16, misses spread over 17 cycles, sticky flag, clearing |
| bench_cosim        | no unknown output through reset, presets at their elements, 1.5-cycle latency, sensed element order, active-low reset element |

The known answers are tight enough to catch a doubled gain or a swapped sign. Each of the planted slips below was caught by at least one bench when applied to a copy of the RTL: Kp doubled, the decoder sign swapped, a mid-rise code, a lock bound of 5, the input register bypassed, a carry that leaves the integrator in place, the fine thermometer reversed in the output vector, and a loss window of 17. Plusarg handling is tested by running the wrapper under vvp with good, missing and out-of-range values.

## 10 Behavioural closed loop

benches/lock/loop_behavioural.sp closes the loop around the co-simulated logic before the transistor blocks exist. A Verilog stand-in, compiled by Verilator and loaded as a second d_cosim instance, holds a DCO whose frequency follows the codes (1 MHz a fine code, 20 MHz a medium code), the divide-by-N with its retiming and a TDC that converts the REF-to-FB interval with a 2.5 ps LSB and a 6.5 LSB offset pulse into SIGN, Q, LAP and DONE. REF and CKR come from PULSE sources in the deck. Every bit between the logic and the stand-in passes a dac_bridge to an analog node and an adc_bridge back, in the complemented polarity of the real deck.

`make loop_behavioural` runs it (benches/lock/loop_behavioural.py). The script compiles the stand-in, runs ngspice in build/work/logic/loop_behavioural/, reads the REF and FB crossings, prints the error and code of every cycle, and checks every code against the TDC transfer of the measured interval. It fails on any ngspice or wrapper error, a slip, a wrong code, a loss of lock, or no lock at the end. The run starts 40 ps late from mid codes, with the DCO 0.4 MHz slow of 5 GHz, and lasts 480 ns (4 ps maximum step). The table gives its figures.

| Figure                                   | Value   |
|------------------------------------------|---------|
| first errors (cycles 0, 10, 20, 40)      | 40.0, 23.2, 11.9, 2.6 ps |
| last cycle outside 5 ps of the final mean| 31      |
| static error, last 32 cycles             | 1.14 ps |
| residual, last 32 cycles                 | 0.67 ps |
| codes that differ from the TDC transfer  | 0       |
| slips                                    | 0       |
| lock asserted                            | cycle 84 |
| loss of lock                             | none    |
| run time (compile 19 s, ngspice 27 s)    | 53 s    |

A pytest case runs the bench, checks every fine code against the Python reference filter fed with the observed codes, and checks the first errors against a Python model of the same loop. The residual is a limit cycle of about one LSB, between 0.47 and 1.75 ps, as the fine code steps between 32 and 33.

## 11 Limitations

This build has no band-search sequencer, no APB register block and no offset trim. PH is registered but not yet used. The wrapper is tested under Icarus only. Under ngspice, d_cosim drops an output change that another change from the same instance follows within its delay parameter. The logic changes all its outputs in one Verilog time step, so it is not affected, but a stand-in must not emit clocks beside its own FB. Two Icarus instances cannot share one ngspice process, and a second d_cosim instance needs its own irreversible number.
