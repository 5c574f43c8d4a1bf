# Blare loop model

## 1 Design

The loop model steps the PLL one reference edge at a time. Its parameters come from the DCO and TDC decks that the model bench (benches/model/run.py) runs at the corner, supply and temperatures of its own run, and the logic is the project's one decoder and filter. blare/model_loop.py holds the loop, blare/model_plant.py the DCO, TDC and divider, blare/model_logic.py the compiled copy of the logic and blare/model_linear.py the linear response.

Reference cycle k is the segment between CKR edges k - 1/2 and k + 1/2, and it holds REF edge k. Within a segment the DCO runs at the frequency of the codes that the logic drove on the edge that opened it, times one plus its fractional frequency noise, so the divider's counted phase θ grows linearly. FB edge k is the DCO edge at θ = N·k, and the error e(k) = FB(k) - REF(k) is taken from the segment's phase. The TDC turns the error into the sampler word that the circuit leaves, and the logic registers that word on the CKR edge that closes the segment and decodes it one edge later. A conversion therefore moves the DCO codes exactly 1.5 reference cycles after its REF edge. The fine code is an integer and the TDC output is a code, so fine-code and TDC quantisation come out of the stepping itself.

## 2 Blocks

The table gives the equations of each block.

| Block | Model | Source of the parameters |
|---|---|---|
| DCO | T = T0 + Σ_b m_b·ΔT_b + f·ΔT_f at each coarse code, with m_b the medium bits and f the fine code | periods of medium 0, each medium bit alone, and fine 0 and 64, at -40, 25 and 125 °C, polynomial in temperature |
| Coarse bank | T = T0 + Σ_b c_b·ΔT_b at medium 128, fine 32, scaled by the characterised band for the other codes and temperatures | coarse 0 and each coarse bit alone at the calibration temperature |
| TDC | raw = floor(\|e - e0\|/Δ + τ), sign of e - e0, τ of that sign, saturated at raw 48 | fifteen conversions at -40 and 125 °C through refbuf and tdc_reset, linear in temperature |
| Divider | FB at θ = N·k, PH and the 4-bit wrap count from the count of the DCO edge after REF, counted frequency limited to its top frequency | phase_codes of blare/clocking.py |
| Logic | blare.logic.Logic, or its compiled copy for long runs | the RTL, through the bit-true Python copy |
| DCO noise | y(k) = white + flicker fractional frequency a reference cycle, L(f) = a/f² + b/f³ | the phase noise characterisation at typical and nominal supply, otherwise white noise at the plan's DCO budget of 1.2 ps |
| Reference | white jitter on each REF edge | refbuf's estimate from the phase noise characterisation at typical and nominal supply, taken as white and scaled from 10 kHz to 100 MHz to the whole first Nyquist zone, otherwise the plan's 50 fs |

The ring's period is close to linear in its load, so the period of a medium code is the sum of its bits. A check at typical, 0.665 V and coarse 23 gave the steps 135 to 136 and 151 to 152 within 3 % of the sum and the step 143 to 144 within 11 %, against a 22 % spread of the steps themselves. The binary medium bank's step therefore changes with the code, as in the circuit, and the carries of the model see the step of the code that they cross.

The offset pulse of a late FB edge (τ+) and of an early one (τ-) take different paths, and neither is a whole number of LSB. The offset register is trimmed to the smallest raw code at zero error, floor(min(τ+, τ-)), so code 0 covers (R + 1 - τ+) LSB of late errors and (R + 1 - τ-) LSB of early ones, where R is the register and a negative share counts as none. This zero-code width sets the small-signal gain in lock. The arbiter's decision point e0 lies 1 to 4 ps before equal edges at the TDC pins, which moves only the locked phase. Eleven conversions 0.2 LSB apart across e0 fix it and the zero code, and four conversions out to 13 LSB fix the step. The fit takes the step, zero and offsets that leave the widest range of offsets consistent with all fifteen codes, and prints the worst misfit as `tdc_fit_margin_lsb`, negative where no set of values explains every code.

## 3 Runs

Each run starts from the codes that calibration would leave. The medium code is the one within 32 of mid that puts fine code 32 nearest N times the reference, and the coarse code is the one whose mid point lies nearest the target at the calibration temperature. The gain g is measured as step 6 of the start-up sequence measures it, from the slope of the TDC code while the fine code is held four codes above and below its settled value, four times, and Kp = 0.07/g and Ki = Kp²·g/6 are loaded. r is the medium step at the calibrated code divided by the fine step.

The table lists the runs.

| Run | Conditions | Figures |
|---|---|---|
| Jitter transfer | N = 16 at the corner temperature, REF phase-modulated by 1 ps at 25 tones from 0.3 to 70 MHz, 32,768 cycles a tone after 3,000 cycles of settling, noise on | `bandwidth_mhz`, `peaking_db`, and `linear_bandwidth_mhz`, `linear_peaking_db` of the linear loop at the mean TDC slope |
| Temperature ramp | N = 14, 16 and 18, calibrated at -40 °C, 5,000 cycles held, then -40 to 125 to -40 °C at 10 °C/ms (10.3 million cycles) | `ramp_slips`, `ramp_lol_flags`, `ramp_peak_error_ps`, the worst of the three |
| Cold start | N = 14 and 18 at the corner temperature, through the start-up sequencer of blare.logic, at most 3,000 cycles | `lock_time_us`, the worse of the two, and each one's final state |
| Jitter | typical corner and nominal supply, N = 16, 262,144 cycles after 3,000 | `jitter_ps` from 10 kHz to 100 MHz, and the phase noise by source |

The transfer and the ramp run at the supply ends, and the jitter run at nominal supply. At the supply ends the DCO is characterised at -40, 25 and 125 °C and the TDC at -40 and 125 °C. At nominal supply both are characterised at the corner temperature only, and the ramp is not run. The transfer is demodulated on the FB phase of each tone's last 32,768 cycles, and the bandwidth is the first crossing of -3 dB. The linear loop is G(z) = g (Kp + Ki/(1 - z⁻¹)) (z⁻² + z⁻³)/2 / (1 - z⁻¹), which gives 4.8 MHz and 1.0 dB at Kp·g = 0.07. The phase noise plot shows the output density of the time-domain run with every source on, and each source through the linear loop.

Long runs use the compiled copy of the logic, which covers the modes that run from the preset registers: the start synchroniser, the filter, r after each carry, the offset trim and the lock detector. The tests hold it equal to blare.logic on every output of every edge of random words, and the whole compiled loop equal to the loop on blare.logic through lock, trim and carries. The cold start and the short runs, such as the phase step of the lock and inlock benches (`phase_step_errors`), use blare.logic itself.

The cold start begins with the DCO stopped and the divider held. The DCO runs only while the sequencer enables it, and the divider counts DCO edges from its release. A release is retimed to the first DCO edge after the next REF edge, as the circuit retimes it, and without FB the TDC reads no conversion. PH and the wrap count are those of the DCO edge after each REF edge. The offset register is preset to the TDC's trimmed value at the corner, as the bring-up code would load it, since raw codes below the register are classed corrupt. Every coarse code's period is the coarse bank's at its code, scaled with the medium and fine codes and the temperature as the characterised band of the ratio scales.

## 4 Limits of the model

The retime and divider delays are constants, which move only the locked phase, and are set to zero. The divider's top frequency is not simulated by this bench, so the counted frequency is not limited. The coarse codes away from the characterised bands follow the bank's superposition and the band's scaling, so the band search of the cold start may end one coarse code from where the circuit would. The DCO noise of the transfer runs at the supply ends comes from the plan's budget, because the phase noise characterisation runs at typical and nominal supply only. Every noise figure is an estimate, since ngspice's devices are silent in transient.

## 5 Results

The table gives the figures of the model fitted to the schematic blocks at each corner and supply end, from `signoff sim signoff/blare.toml model --corner CORNER --at vdd=VDD` on commit 1e30a94 (slow at 0.665 V on the same commit, rerun after the others). The DCO noise of these runs is the plan's budget. Bandwidth and peaking are those of the time-domain model with its noise on, and the linear loop at the mean TDC slope gives 4.2 to 4.4 MHz and 1.05 to 1.08 dB in every run.

| Corner | VDD (V) | Zero code (LSB) | Bandwidth (MHz) | Peaking (dB) | Ramp peak error (ps), N = 14, 16, 18 | Slips | Loss-of-lock flags | Lock time (µs), N = 14, 18 | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| typical | 0.665 | 0.12 | 8.08 | 0.60 | 19.4, 22.8, 25.7 | 0 | 0 | 4.18, 3.77 | 443 |
| typical | 0.735 | 0.29 | 8.36 | 0.37 | 16.1, 22.4, 23.4 | 0 | 0 | 3.91, 3.65 | 441 |
| slow | 0.665 | 0.07 | 3.88 | 2.58 | 32.4, 91.2, 43.5 | 0 | 1 | 4.13, 3.86 | 502 |
| slow | 0.735 | 0.15 | 11.92 | 1.90 | 29.5, 33.1, 108.7 | 0 | 1 | 4.28, 4.03 | 402 |
| fast | 0.665 | 0.23 | 7.08 | 1.31 | 14.1, 15.6, 15.2 | 0 | 0 | 3.80, 3.58 | 395 |
| fast | 0.735 | 0.37 | 6.41 | 0.64 | 17.1, 19.5, 16.7 | 0 | 0 | 3.70, 3.83 | 381 |

Every zero code lies well under one LSB, because the offset pulse of one sign floors just above the trimmed register. The dead band of the loop is then narrow, and with the small in-lock noise the loop's gain around zero rises well above the mean slope at most corners and falls below it at slow and 0.665 V. The bandwidth therefore runs from 3.9 to 11.9 MHz against the 4.3 MHz of the linear loop, as review C2 predicted. A rerun at typical and 0.665 V on commit 282fd2c gave the same figures in 529 CPU-s, the CPU time moving with the load of the machine. The bandwidth follows a fraction of an LSB that the eleven conversions near zero resolve to about 0.2 LSB, so it is sensitive to the fit. The ramp's large errors come from the medium bank's binary carries (see the note on the ramp error), the worst of them across 127 to 128 at slow.

The run at typical and nominal supply, made by hand with the typical header at 0.70 V on the same commit, characterised the N = 16 band and the TDC at 25 °C (zero code 0.12 LSB, step 2.42 ps). Its phase noise characterisation then stopped at the lock point (coarse 21, medium 126, fine 32) on its own bound, a node whose white noise exceeds what any device can give, so that run printed no `jitter_ps` and failed. No jitter figure and no phase noise plot of a full run exist yet.
