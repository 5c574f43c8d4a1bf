# Lock at every corner

A whole transistor loop that settles from its phase step takes about 200 ns, which costs 18 to 27 CPU-minutes at typical and more at slow. Two shorter runs therefore show lock at every corner. The settle bench runs the loop from preset codes with a behavioural oscillator and divider, fitted to their block benches at the corner, until it has settled and held lock. The inlock bench runs ten reference cycles of the whole transistor deck from lock. Each bench characterises its own corner in its own run folder and shares no result with another bench.

## 1 Settle bench

The settle deck keeps refbuf, tdc_reset, the TDC and retime on transistors, with the logic co-simulated through d_cosim as in the lock deck. The oscillator's real loads stay on transistors as well: retime's clock input, ckload and the output buffer with the serializer's clock pins. The logic's pins carry the kit inverter loads and drives that benches/lock/pin_loads.py measures at the corner, and every bank, enable and select input carries the measured gate load of one fine switch.

### 1.1 Oscillator

The oscillator turns the levels of the fine and medium bank inputs into a frequency. The fine code is the sum of the 64 fine inputs and the medium code their binary weight, each read as its voltage over the supply, so a bank input in transition moves the frequency smoothly. The frequency is

f = f0 + K·(fine − fine0) + K·r·(medium − medium0),

where fine0, medium0 and f0 are the codes that `benches/dco/run.py --find 5e9` returns at the corner and the frequency that it measured there, K is its fine gain and r its medium step in fine codes. The coarse code is not modelled, so the bench fails if the logic moves it. The phase is integrated on a capacitor against f0·t, so that the integrated node holds only a few cycles and keeps its precision, and it stands still while EN is low. Each output is vdd/2·(1 ± tanh(3·sin 2πφ)) behind 500 Ω. The 20 to 80 % edge at the source is 7.4 % of the period, about 15 ps at 5 GHz.

### 1.2 Divider

The divider is a Verilog model, co-simulated as a second d_cosim instance, that restarts by the rule of the transistor divider (Wrap count and REF-aligned restart, section 2). RSTB low holds the count at 0 with TC low and PH at the hold code 17. After RSTB rises, the first falling edge of CKP that finds REF high arms the release, the next rising edge is count 1, and TC is high for count N − 1, so that retime launches FB on the edge that returns the count to 0. PH is captured on the first falling clock edge after REF, with the code map of the transistor divider (blare.clocking.phase_codes).

The model has no delays and is compiled without timing, because d_cosim cannot take back a time step that SPICE rejects (Settle bench divider out of step with SPICE). Its outputs change 4 ps after the input edge that causes them, and XSPICE buffers add the rest. The TC buffer takes the rise and fall delays from the clock edge that the divider's block bench (`benches/blocks/divider.py --swallow 2`) measures at the corner, less the 1 ps input bridge, the 4 ps of d_cosim and half the output ramp. TC leaves on a ramp with the bench's 20 to 80 % edge behind 100 Ω. PH reaches the logic's pin cells 20 ps after the clock edge.

### 1.3 Run and figures

The bench runs the TDC gain ramp, the DCO code search, the pin loads and the divider's block bench one after another, so that it runs one simulation at a time. It sets the fine code preset to the fraction that gives 5.0 GHz, runs one open-loop start to place REF 20 ps ahead of FB on the first edge that the loop acts on, and a second with the fine code raised so that FB passes REF from 2 LSB late to 2 LSB early. The offset register is the smaller of the smallest raw code of that sweep and of the TDC gain ramp, as the close-step trim would leave it (Settle bench at fast drops lock at the late tip code). It then runs 48 reference cycles with the loop closed, at a 3 ps maximum step and ngspice's default truncation tolerance (Settle bench stop on a short step). It judges lock exactly as the lock bench does: the lock flag set and held, no slip, no loss-of-lock flag, every error of the 32-cycle tail within 10 ps of its mean, and a residual of 15 ps at most. It prints the number of captures of each class that the logic showed, and writes the error, lock flag, TDC word, raw code and class of every cycle to settle_errors.csv.

## 2 Inlock bench

The inlock bench builds and starts the whole transistor deck exactly as the lock bench does, with the same characterisation and open-loop starts, and runs ten reference cycles after the loop closes with a phase error of about 20 ps. Every run of the deck starts with the DCO running and settled (doc/notes/inlock-dco-start-drift.md), and the DCO may drift by 0.2 fine code at most over the two reference periods before the loop closes. The DCO frequency and fine code over those two periods start the model. The table gives the figures.

| Figure | Rule |
|---|---|
| count_ok | the CKP rising edges between successive FB edges number exactly 16 in each of the ten cycles, with no slip |
| sign_ok | the mean fine code after the first cycle moves from the first in the direction that corrects the first error, and the largest error of the last three cycles is below 0.8 of the first |
| spur_dbc | the CKP rising edges of the ten cycles (160 edges) are fitted by least squares to an ideal clock plus a sinusoid at 312.5 MHz, and the sinusoid's peak phase deviation φ gives 20·log10(φ/2) dBc |
| analog_area_um2 | fins, capacitors and wire of the blare top cell, by the rule stated in the bench |
| model_error_pct | the largest difference between the model's error and the transistor error of a cycle, in percent of the first error |

A medium carry within the ten cycles would move the fine code by r and confuse the sign figure. None occurred in the runs below.

## 3 Runs

Every figure below comes from schematics (leaf cells from xschem with estimated wire loads), each from one run of `signoff sim signoff/blare.toml BENCH --corner X`.

The settle bench with the divider of section 1.2 ran at typical on commit ba31023, before the fine-code modulator and before the deck kept ngspice's default truncation tolerance. The table gives its figures.

| Figure | typical |
|---|---|
| fit_frequency_ghz at the preset codes | 5.0003 |
| fit_kdco_fine_mhz | 0.7245 |
| fit_r_fine_per_medium | 21.56 |
| fit_tc_rise_delay_ps, fit_tc_fall_delay_ps, fit_tc_edge_ps | 28.65, 52.06, 8.08 |
| phase_step_ps | 19.29 |
| settle_cycle | 7 |
| lock_set_cycle | 25 |
| residual_ps | 3.69 |
| static_error_ps | 4.51 |
| final_error_ps | 1.58 |
| locked | 1 |
| cpu_s | 1538 |

The error falls from 19.3 ps to 6 ps in 24 cycles and then drifts slowly towards zero inside the zero code of the TDC, to 1.6 ps in cycle 48. The closed loop stopped on a short step at 3 ps in its last cycles and locked at 2.5 ps, so the run took 1,538 CPU-s against its budget of 1,200 (Settle bench stops on a short step). The TDC gain ramp took 122 CPU-s, the divider bench 158, the pin loads 10 and the open-loop start 70. The closed loop took 685 CPU-s of analysis at 2.5 ps, and 570 at 3 ps when the stopped deck was rerun by hand with the default truncation tolerance, so a run that does not stop comes to about 1,000 CPU-s with the DCO search.

With the fine-code modulator merged, the run at typical (commit a4d74eb) stopped on a short step at 3 and at 2.5 ps and was ended by signoff's 40-minute time-out during the rerun at 2 ps, so it printed no figure. The run at slow (commit ee72b2e, the same bench code) ran through at 3 ps with no rejected time point and locked. The table gives its figures. Fast was not run on this divider.

| Figure | slow |
|---|---|
| fit_frequency_ghz at the preset codes | 5.0003 |
| fit_kdco_fine_mhz | 1.3334 |
| fit_r_fine_per_medium | 20.83 |
| fit_tc_rise_delay_ps, fit_tc_fall_delay_ps, fit_tc_edge_ps | 35.53, 71.15, 11.57 |
| phase_step_ps | 20.00 |
| settle_cycle | 10 |
| lock_set_cycle | 21 |
| residual_ps | 4.78 |
| static_error_ps | 0.58 |
| final_error_ps | −2.76 |
| locked | 1 |
| cpu_s | 1018 |

At slow the error falls from 20.0 ps through zero near cycle 34 and goes on to −2.8 ps in cycle 48 at about 0.2 ps a cycle, still inside the zero code. The TDC gain ramp took 160 CPU-s, the divider bench 133, the open-loop start 88 and the closed loop 484.

In the CI run of 0a6c51e the settle bench at fast set the lock flag at cycle 26 and dropped it at cycle 38, because the register of 4 from the TDC gain ramp classed the late tip's raw 3 as corrupt (Settle bench at fast drops lock at the late tip code). With the register from the bench's own sweep through zero, `signoff sim signoff/blare.toml settle --corner fast -j 1` on commit 7ffd67b locked. The table gives its figures.

| Figure | fast |
|---|---|
| fit_frequency_ghz at the preset codes | 4.9998 |
| fit_kdco_fine_mhz | 0.3856 |
| fit_r_fine_per_medium | 22.33 |
| fit_tc_rise_delay_ps, fit_tc_fall_delay_ps, fit_tc_edge_ps | 23.67, 39.28, 6.52 |
| tdc_offset_code, sweep_smallest_raw, offset_register | 4, 3, 3 |
| phase_step_ps | 18.96 |
| settle_cycle | 9 |
| lock_set_cycle | 27 |
| captures valid, saturated, none, corrupt | 48, 0, 0, 0 |
| residual_ps | 4.21 |
| static_error_ps | 0.16 |
| final_error_ps | −2.48 |
| locked | 1 |
| cpu_s | 1044 |

The sweep's open-loop start stopped on a short step at 3 and 2.5 ps and ran at 2 ps, and the closed loop then ran at 2 ps with no stop. The TDC gain ramp took 92 CPU-s, the divider bench 118 and the pin loads 7. The open-loop start took 42 CPU-s of analysis, the sweep 254 with its stopped attempts and the closed loop 455.

At slow the same bench (`signoff sim signoff/blare.toml settle --corner slow -j 1` on commit 50727df) swept from 6.50 to −7.04 ps, found raw 10, the gain ramp's own smallest, and locked with the figures of the slow run above: lock from cycle 21, 48 valid captures and no other, residual 4.78 ps, static error 0.58 ps, final error −2.76 ps. It took 1067 CPU-s, 444 of them in the sweep, because that commit chose the sweep's fine step against the probe's frequency, and the oscillator, 1.0 MHz slow, left one code of 1.33 MHz moving FB only 0.20 ps a cycle over 68 cycles. The bench now chooses it against REF, which gives two codes, 1.05 ps a cycle and 14 cycles at that fit, and the same plan as before at fast. Typical was not run with the sweep.

The table gives the inlock figures of the runs after the settled start, with the fine-code modulator of the logic. The error and the fine code are those of the first cycle (where the loop closes) and of the tenth after it, and the DCO figures are those of the two reference periods before it closes.

| Figure | typical | slow | fast |
|---|---|---|---|
| open-loop starts, start states | 1, 2 | 2, 3 | 1, 1 |
| error, first and tenth cycle (ps) | 20.71, 12.06 | 22.77, 11.88 | 20.08, 10.65 |
| fine code, first and tenth cycle | 43, 46 | 35, 37 | 41, 45 |
| dco_ghz, dco_drift_mhz | 4.999210, −0.071 | 4.999317, −0.193 | 4.999775, −0.031 |
| model_error_pct | 6.68 | 8.03 | 3.74 |
| count_ok | 1 | 1 | 1 |
| code_moves, error_shrink | 3.40, 0.673 | 2.20, 0.628 | 4.90, 0.623 |
| sign_ok | 1 | 1 | 1 |
| spur_tie_peak_ps, spur_dbc | 0.057, −61.03 | 0.070, −59.14 | 0.049, −62.32 |
| analog_area_um2 | 1580.87 | 1580.87 | 1580.87 |
| cpu_s | 813 | 1179 | 979 |

The ten cycles hold no slip and no medium carry at any corner. The run at slow was made before the first code correction kept the fine code within 20 to 44, so its whole-deck trim crossed a medium code and took a second open-loop start and a third start state. Its cpu_s is over the inlock budget of 15 CPU-minutes, on a machine that ran the same iterations 1.3 to 1.5 times slower than in the run recorded before this change (probe0 at slow took 172 CPU-s against 128 for the same 26,000 Newton iterations). The earlier runs at fast that failed are recorded in doc/notes/inlock-fast-time-step.md.

The lock bench at typical ran the whole transistor loop from the same settled start, 57 cycles after the loop closes, with the code correction that preceded the 20 to 44 range. The table gives its figures.

| Figure | typical |
|---|---|
| open-loop starts, start states | 2, 2 |
| phase_step_ps, final_error_ps | 22.33, −3.79 |
| dco_ghz, dco_drift_mhz before the loop closes | 4.999355, −0.119 |
| lock_set_cycle, settle_cycle | 26, 13 |
| locked | 1 |
| residual_ps | 3.18 |
| static_error_ps | −0.86 |
| model_error_pct | 7.86 |
| power_mw | 1.978 |
| captures valid, saturated, none, corrupt | 57, 0, 0, 0 |
| cpu_s | 2497 |

Its first open-loop start stopped on a short step at 3 ps, so every run of the bench took 2.5 ps (doc/notes/lock-time-step.md), and its cpu_s exceeds the lock budget of 40 CPU-minutes.
