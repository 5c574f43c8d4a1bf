# Blare loop model

## 1 Design

The loop model steps the PLL one reference edge at a time. Its parameters come from the DCO and TDC decks that the model bench (benches/model/run.py) runs at the corner, supply and temperatures of its own run, and the logic is the project's one decoder and filter. blare/model_loop.py holds the loop, blare/model_plant.py the DCO, TDC and divider, blare/model_logic.py the compiled copy of the logic and blare/model_linear.py the linear response.

Reference cycle k is the segment between CKR edges k - 1/2 and k + 1/2, and it holds REF edge k. Within a segment the DCO runs at the frequency of the codes that the logic drove on the edge that opened it, times one plus its fractional frequency noise, so the divider's counted phase θ grows linearly. FB edge k is the DCO edge at θ = N·k, and the error e(k) = FB(k) - REF(k) is taken from the segment's phase. The TDC turns the error into the sampler word that the circuit leaves, and the logic registers that word on the CKR edge that closes the segment and decodes it one edge later. A conversion therefore moves the DCO codes exactly 1.5 reference cycles after its REF edge. The fine bank takes the integer code of the logic's first-order sigma-delta modulator, and the TDC output is a code, so fine-code and TDC quantisation come out of the stepping itself.

## 2 Blocks

The table gives the equations of each block.

| Block | Model | Source of the parameters |
|---|---|---|
| DCO | T = T0 + Σ_b m_b·ΔT_b + f·ΔT_f at each coarse code, with m_b the medium bits and f the fine code | the step of the carry into each medium bit nearest the lock code, each bit set so that the model's carry equals it, and fine 0 and 64 at the lock code, at -40, 25 and 125 °C, polynomial in temperature. The lock code is the mean, over the ratios that choose the coarse code, of the medium code of N·fref interpolated from medium 0, 128 and 255 |
| Coarse bank | T = T0 + Σ_b c_b·ΔT_b at medium 128, fine 32, scaled by the characterised band for the other codes and temperatures | coarse 0 and each coarse bit alone at each calibration temperature (-40 and 125 °C at the supply ends) |
| TDC | raw = floor(τ + n·u + √((\|e - e0\|/Δ)² + ρ²)), at least floor(τ + n·u + ρ) + 1 within β LSB of e0, sign of e - e0, τ, ρ and β of that sign, n the trim units that the logic drove on the CKR edge before, u the trim unit. The word is the toggle-flop word of the raw code, a lap-3 word from raw 48 and DONE low from raw 64 | conversions placed by bisection at -40 and 125 °C through refbuf and tdc_reset at one and five trim units, linear in temperature |
| Divider | FB at θ = N·k, PH and the 4-bit wrap count from the count of the DCO edge after REF, counted frequency limited to its top frequency | phase_codes of blare/clocking.py |
| Logic | blare.logic.Logic, or its compiled copy for long runs | the RTL, through the bit-true Python copy |
| DCO noise | y(k) = white + flicker fractional frequency a reference cycle, L(f) = a/f² + b/f³ | the phase noise characterisation at typical and nominal supply, otherwise white noise at the plan's DCO budget of 1.2 ps |
| Reference | white jitter on each REF edge | refbuf's estimate from the phase noise characterisation at typical and nominal supply, taken as white and scaled from 10 kHz to 100 MHz to the whole first Nyquist zone, otherwise the plan's 50 fs |

The ring's period is close to linear in its load, so the period of a medium code is the sum of its bits. A check at typical, 0.665 V and coarse 23 gave the steps 135 to 136 and 151 to 152 within 3 % of the sum and the step 143 to 144 within 11 %, against a 22 % spread of the steps themselves. The binary medium bank's step therefore changes with the code, as in the circuit, and the carries of the model see the step of the code that they cross.

Both signs share one offset delay, but the late (τ+) and early (τ-) pulses still start from different arbiter outputs, so their offsets differ by a fraction of an LSB, and neither is a whole number of LSB. Six identical trim units load the node that both signs share, and each unit switched in lengthens both pulses by the same u, about a quarter of an LSB, so τ± are the offsets with no unit in. Near zero error the tip of the pulse-width V is rounded by about 1 ps, so the raw code of each sign never falls below its tip code, floor(τ + n·u + ρ), and the conversions just past the tip lie above the straight line through the far codes. Each sign therefore follows a hyperbola whose rounding ρ, in LSB, is fitted with its offset. Where both edges reach the pulse generator almost together the pulse is wider still, and at typical, 0.665 V and 125 °C a late conversion within 0.6 ps of e0 read one code above the tip while the next ones read the tip. A band of β LSB next to e0, fitted for each sign and zero unless a conversion asks for it, holds the code at least one above the tip there. The offset register is the smaller tip code, as the logic's trim leaves it, and code 0 covers the errors of both signs whose raw code equals the register. Its width sets the small-signal gain in lock. The arbiter's decision point e0 lies 1 to 3 ps before equal edges at the TDC pins, which moves only the locked phase.

The model converts each error into the word that the TDC leaves: the toggle flops and the two lap counters of the raw code, as blare.logic.word_for builds them, with SIGN and DONE. A pulse that dies in lap 3 (raw 48 to 63) leaves its lap-3 word with DONE high. A longer one is still on the line or has latched the ring at CKR, so DONE is low. The compiled copy of the word is checked against word_for at every raw code from 0 to 111. The logic dithers its trim level, in sixteenths of a unit, into a whole count of units with a first-order sigma-delta on every CKR edge, and each conversion takes the count that the logic drove on the edge before it.

The conversions are placed by bisection, one deck after another. The bench takes the tdc bench's conversion deck and steps each trim pin on the CKR edge before each conversion, as the logic drives it, so conversions at both trim counts share a deck. The first deck, at one unit in, holds four far conversions (3.3, -5.6, 9.45 and -12.7 times the corner's guessed LSB) and six probes around zero. Each later deck holds one probe for each bracket still open: the arbiter's zero until it is narrower than 0.2 LSB, and the edge where each sign's code passes the code above its tip until it is narrower than 0.05 LSB. Once the edge at one unit is known to 0.3 LSB, the same edge at five units starts from two probes 0.3 LSB either side of it. Four more units lengthen the pulse by about one LSB, so at five units the edge bisected is that of the next code up, or of the code above the tip at five units where that lies higher still. The pulse only grows with the trim, so a conversion at one unit that reads at or past a boundary also bounds the edge at five, and one at five that reads below it bounds the edge at one. The step of the LSB used for these bounds comes from the far conversions once each sign has two. At most nine decks run at a temperature, 33 to 39 conversions on the test transfers.

The fit first searches e0 within its bracket, Δ and each sign's ρ and β on the conversions at one unit, keeps the tip code that the conversions show, and keeps the widest range of offsets that explains every conversion. It then moves each sign's curve through its two edges: for a trial unit u the edges at one and five units fix that sign's ρ and τ, and the u kept is the one under which every conversion within 3 LSB of e0, at both counts, lies deepest inside its code and no code falls below the tip that each count shows. The far conversions set Δ only. That depth is printed as `tdc_fit_margin_lsb`, the distance in LSB by which the worst conversion lies inside its code, and the widest remaining bracket as `tdc_fit_resolution_lsb`. A conversion that lies outside the curve by less than the resolution is accepted, since its edge is known no better. A margin below minus the resolution is reported on stderr and the bench goes on. Only a conversion that the decoder does not class valid stops the bench.

The trim level that makes code 0 one LSB wide is found on the fitted curve at each temperature, as the crossing of one LSB nearest the middle of the six units, and the register and code 0 are printed at that level.

The table lists the TDC figures that the bench prints for each characterised temperature (suffix m40c, p125c or p25c).

| Figure | Meaning |
|---|---|
| `tdc_step_ps` | Δ |
| `tdc_offset_late_lsb`, `tdc_offset_early_lsb` | τ+ and τ- of the far codes' asymptote |
| `tdc_rounding_late_lsb`, `tdc_rounding_early_lsb` | ρ of each sign |
| `tdc_band_late_lsb`, `tdc_band_early_lsb` | β of each sign |
| `tdc_zero_ps` | e0 at the TDC pins |
| `tdc_trim_unit_lsb` | u, shared by both signs |
| `zero_code_reset_lsb` | width of code 0 at the trim level's reset value of three units, before any crossing |
| `trim_level_units` | trim level in units that makes code 0 one LSB wide |
| `offset_register` | register at that level, the smaller tip code |
| `zero_code_lsb` | width of code 0 at that level after trim, on the fitted curve |
| `tdc_fit_margin_lsb`, `tdc_fit_resolution_lsb`, `tdc_conversions` | quality and cost of the fit |

## 3 Runs

The transfer and ramp runs start from the codes that calibration would leave. The medium code is the one within 32 of mid that puts fine code 32 nearest N times the reference, and the coarse code is the one whose mid point lies nearest the target in the coarse bank of the calibration temperature. The bands of every coarse code so chosen at either end are characterised at -40, 25 and 125 °C, and the transfer takes the codes of the calibration temperature nearer the corner's. The trim level register is preset to the level that makes code 0 one LSB wide on the fitted curve at the calibration temperature, as the logic's crossing of code 0 would set it, units_per_lsb to the fitted 1/u, and the offset register to the fitted register at that level. The logic's crossing of code 0 then runs in lock as it does in the circuit, and the ramps follow the offset with it. The gain g is measured from the slope of the TDC code while the fine code is held four codes above and below its settled value, four times, each hold starting 8 LSB from zero on the side it moves away from, and Kp = 0.07/g and Ki = Kp²·g/6 are loaded. r is the medium step at the calibrated code divided by the fine step. The cold starts need none of this, because they run the sequencer from the registers' reset values.

The table lists the runs.

| Run | Conditions | Figures |
|---|---|---|
| Jitter transfer | N = 16 at the corner temperature, noise on, REF phase-modulated by a tone of 1 ps amplitude at 25 tones from 0.3 to 70 MHz, 32,768 cycles a tone after 3,000 cycles of settling, with the trim held at the levels that make code 0 0.75, 1.0 and 1.25 LSB wide and the crossing of code 0 held off, at four lock points a quarter of a fine code apart and two seeds | `bandwidth_mhz` and `peaking_db` once for each of the 24, so the worst is judged, the same under a name for each (`code100_lock25_seed1` for instance), `zero_code_lsb_code075` to `_code125` at each level, and `linear_bandwidth_mhz`, `linear_peaking_db` of the linear loop at the mean TDC slope |
| Temperature ramp | N = 14, 16 and 18, calibrated at -40 °C and ramped to 125 °C and back, then calibrated at 125 °C and ramped to -40 °C and back, 5,000 cycles held before each, 10 °C/ms (10.3 million cycles), with the DCO noise at the plan's budget and the reference jitter on, as in the transfer | `ramp_slips`, `ramp_lol_flags`, `ramp_peak_error_ps`, each the worst of the six runs, and each run's figures under its own name |
| Cold start | N = 14 and 18 at the corner temperature, through the start-up sequencer of blare.logic from the registers' reset values, at most 3,000 cycles | `lock_time_us`, the worse of the two, and each one's final state, coarse code and trimmed offset |
| Jitter | typical corner and nominal supply, N = 16, 262,144 cycles after 3,000 | `jitter_ps` from 10 kHz to 100 MHz, and the phase noise by source |

The transfer, ramp and cold start run at the supply ends, and the jitter run alone at nominal supply, since signoff judges only the jitter there. At the supply ends the DCO is characterised at -40, 25 and 125 °C and the TDC at -40 and 125 °C. At nominal supply the N = 16 band and the TDC are characterised at the corner temperature only. The transfer is demodulated on the FB phase of each tone's last 32,768 cycles, and the bandwidth is the first crossing of -3 dB. A lock point is moved by shortening every period of the band by a quarter, a half or three quarters of a fine step, with the same TDC, codes and gains, so that the fine code settles that much lower within its code. The linear loop is G(z) = g (Kp + Ki/(1 - z⁻¹)) (z⁻² + z⁻³)/2 / (1 - z⁻¹), which gives 4.8 MHz and 1.0 dB at Kp·g = 0.07. The phase noise plot shows the output density of the time-domain run with every source on, and each source through the linear loop.

Long runs use the compiled copy of the logic, which covers the modes that run from the preset registers: the start synchroniser, the filter and its fine-code modulator, r after each carry, the offset trim that follows the offset in lock, and the lock detector. The tests hold it equal to blare.logic on every output of every edge of random words, and the whole compiled loop equal to the loop on blare.logic through lock, trim and carries. The cold start and the short runs, such as the phase step of the lock and inlock benches (`phase_step_errors`), use blare.logic itself.

The cold start begins with the DCO stopped and the divider held. The DCO runs only while the sequencer enables it, and the divider counts DCO edges from its release. A release is retimed to the first DCO edge after the next REF edge, as the circuit retimes it, and without FB the TDC reads no conversion. PH and the wrap count are those of the DCO edge after each REF edge. The offset register starts at its reset value, and the sequencer trims it in its close step. Every coarse code's period is the coarse bank's at its code, scaled with the medium and fine codes and the temperature as the characterised band of the ratio scales.

The bench runs one ngspice simulation at a time, so that it holds the one core that signoff grants it, and prints its CPU time, children included, as `cpu_s` against a budget of 900 CPU-s. After its figures it prints the CPU and wall time of each stage on stderr, which signoff does not judge.

## 4 Limits of the model

The retime and divider delays are constants, which move only the locked phase, and are set to zero. The divider's top frequency is not simulated by this bench, so the counted frequency is not limited. The coarse codes away from the characterised bands follow the bank's superposition and the band's scaling, so the band search of the cold start may end one coarse code from where the circuit would. The DCO noise of the transfer runs at the supply ends comes from the plan's budget, because the phase noise characterisation runs at typical and nominal supply only. Every noise figure is an estimate, since ngspice's devices are silent in transient.

The edges of code 0 are known to 0.05 LSB and the arbiter's zero to 0.2 LSB, but the step rests on four far conversions, so the fitted step can differ from the tdc bench's dense fit by several percent (up to 10 % on the test transfers), and the rounding and offset of each sign are only as good as the step. On the test transfers code 0 measured 0.82 to 1.05 LSB at the level where the fitted curve gives one LSB. With the lifted band next to the zero the fit can show a code below the tip (note "TDC fit with the offset trim"). Two runs of the same corner gave code 0 widths at the reset level that differ by up to 2.4 LSB (table of section 5), which a shift of about 0.25 LSB in the fitted offsets explains near a register step. The runs differed in the charge tolerance of the TDC decks and in whether both trim counts shared a deck, and the cause was not isolated. The gain g of the transfer and ramp runs comes from the model's own open-loop holds, not from the sequencer's measurement, which the cold starts use.

## 5 Results

All figures below come from the model fitted to the schematic blocks of the typical corner with single wires, by `signoff sim -j 2 signoff/blare.toml model --corner typical --at vdd=...`. Run A ran on the tree of commit 21fd2fc with the TDC decks at the tighter charge tolerance and one trim count a deck, and run B on commit 8d73566, with the default tolerance and both trim counts in each deck. In both, the loop converted at three trim units with the rest of the trim level moved into the curve's offsets, so neither dithers the units nor runs the crossing. The slow and fast corners and the doubled wires were not run.

The table gives the TDC figures of each run at each temperature end.

| Run | VDD (V) | Temperature (°C) | Conversions | Step (ps) | Unit (LSB) | Code 0 at reset level (LSB) | Trim level (units) | Register | Code 0 after trim (LSB) | Fit margin, resolution (LSB) |
|---|---|---|---|---|---|---|---|---|---|---|
| A | 0.665 | −40 | 33 | 2.234 | 0.265 | 0.448 | 2.716 | 9  | 1.000 | 0.011, 0.115 |
| A | 0.665 | 125 | 35 | 2.602 | 0.270 | 2.774 | 2.129 | 9  | 1.000 | 0.009, 0.107 |
| A | 0.735 | −40 | 35 | 2.184 | 0.305 | 0.372 | 1.857 | 9  | 1.000 | −0.098, 0.228 |
| A | 0.735 | 125 | 36 | 2.507 | 0.265 | 2.955 | 1.488 | 9  | 1.000 | 0.003, 0.119 |
| B | 0.665 | −40 | 34 | 2.422 | 0.255 | 2.872 | 1.633 | 9  | 1.000 | 0.010, 0.099 |
| B | 0.665 | 125 | 35 | 2.791 | 0.270 | 2.337 | 4.759 | 10 | 1.000 | 0.003, 0.110 |
| B | 0.700 | 25  | 35 | 2.419 | 0.220 | 2.534 | 5.082 | 10 | 1.000 | −0.295, 0.246 |
| B | 0.735 | −40 | 36 | 2.041 | 0.275 | 1.735 | 3.592 | 10 | 1.000 | 0.005, 0.130 |
| B | 0.735 | 125 | 37 | 2.391 | 0.260 | 2.264 | 4.427 | 10 | 1.000 | −0.003, 0.247 |

The trim reaches one LSB at every temperature end, within 1.5 to 5.1 of its six units, and code 0 after trim is the fitted curve's own figure at that level. Without the trim, at the reset level of three units, code 0 is 0.37 to 2.96 LSB wide. At 25 °C and 0.70 V one conversion lies 0.295 LSB outside the curve, beyond the resolution of 0.246 LSB, where the early side shows the lifted band of note "TDC fit with the offset trim", and the bench went on with a note on stderr.

The table gives the loop figures. Bandwidth and peaking are the range over the three code 0 widths (0.75, 1.0 and 1.25 LSB), four lock points and two seeds, 24 runs, with the DCO noise at the plan's budget.

| Run | VDD (V) | Bandwidth (MHz) | Peaking (dB) | Linear loop (MHz, dB) | Ramp peak error (ps) | Slips | Loss-of-lock flags | Lock time (µs), N = 14, 18 | Jitter (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| A | 0.665 | 3.88 to 6.47 | 1.00 to 1.39 | 5.14, 0.93 | 13.15 | 0 | 0 | 4.40, 4.64 | | 1688.9 |
| A | 0.735 | 3.90 to 6.39 | 1.06 to 1.52 | 5.10, 0.94 | 12.20 | 0 | 0 | 4.61, 4.54 | | 1715.6 |
| B | 0.665 | 3.50 to 6.56 | 0.99 to 1.51 | 5.07, 0.94 | 12.87 | 0 | 0 | 4.46, 4.52 | | 1390.1 |
| B | 0.700 | | | | | | | | 0.956 | 762.5 |
| B | 0.735 | 3.87 to 6.02 | 0.96 to 1.42 | 5.36, 0.91 | 10.43 | 0 | 0 | 4.78, 4.65 | | 1453.7 |

With code 0 trimmed the bandwidth and peaking rows are met at typical, where the untrimmed loop gave 1.57 to 1.70 MHz and 2.79 dB. The bandwidth falls as code 0 widens, from 5.5 to 6.6 MHz at 0.75 LSB through 4.7 to 5.0 MHz at one LSB to 3.5 to 4.3 MHz at 1.25 LSB, and the peaking rises from 1.0 to 1.5 dB (run B). Every cold start locks from the registers' reset values within 4.78 µs, and the ramps hold lock with the trim left where it was set at the start.

The supply-end runs take 1390 to 1716 CPU-s against the budget of 900 CPU-s, since the TDC decks of the toggle-flop TDC take 14 to 22 CPU-s a conversion and each temperature needs 33 to 37 conversions (510 to 780 CPU-s). The run at nominal supply took 762.5 CPU-s.

Run C, on commit deeb5fc, repeats run B with the logic's trim: the level register preset at the fitted level, the units dithered by the logic, and its crossing of code 0 left running in lock. Its TDC figures equal run B's. The table gives its loop figures, with the transfer of the same 24 points with the crossing held off beside the judged rows.

| VDD (V) | Bandwidth (MHz) | Peaking (dB) | Bandwidth, trim held (MHz) | Peaking, trim held (dB) | Ramp peak error (ps) | Slips | Loss-of-lock flags | Lock time (µs), N = 14, 18 | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| 0.665 | 2.12 to 4.99 | 0.65 to 2.43 | 4.06 to 7.00 | 1.00 to 1.54 | 15.30 | 0 | 1 (N = 14 from 125 °C) | 4.28, 4.54 | 1564.6 |
| 0.735 | 2.27 to 5.28 | 0.77 to 2.24 | 4.51 to 5.42 | 1.06 to 1.35 | 14.29 | 0 | 0 | 4.56, 4.51 | 1603.9 |

With the crossing running, the bandwidth and peaking rows are missed at both supply ends. Each crossing in lock sweeps the phase open loop to codes of ±3 and back, about ±7 ps, every 256 cycles until the level settles and every 16,384 after, so the 1 ps tone is demodulated against sweeps of several times its size. With the trim held where the crossing starts it, the same points meet both rows.
At 0.70 V run C gives a jitter of 1.93 ps in 779.3 CPU-s, against 0.956 ps in run B, where the trim stood still, so the crossings in lock double the jitter estimate.

A crossing opens the loop for about 120 cycles, so the closed-loop transfer is a property of the loop between crossings. Since run C the bench therefore judges bandwidth and peaking with the crossing held off and the trim held at each of the three widths, which span the band that the crossing leaves code 0 in, and no longer runs the transfer with the crossing running. The jitter and the ramps keep the crossing running, so their figures include its sweeps.
