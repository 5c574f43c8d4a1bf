# Model bench run cost

A model run must stay within its budget of 900 CPU-s, and about half of it is the aim, so that the seven model runs of a sign-off leave the cores to the lock, settle and inlock benches early. The bench prints the CPU and wall time of each stage on stderr after its figures, where signoff does not judge them.

## 1 Where the time goes

The table gives the split of two runs on the quiet machine, each with `signoff sim -j 1 signoff/blare.toml model`, at typical and 0.70 V (`--corner typical --at vdd=0.7`) and at slow and 0.665 V (`--corner slow --at vdd=0.665`), on commit 7eb3a90, before the cut of section 2. One ngspice simulation ran at a time.

| Stage | Typical, 0.70 V (CPU-s) | Slow, 0.665 V (CPU-s) |
|---|---|---|
| DCO coarse bank, each calibration temperature | 14.4 | 19.3, 20.6 |
| DCO bands, each characterised temperature | 11.8 (one code) | 64.3, 57.7, 57.3 (five codes) |
| TDC bisection, each temperature | 120.6 (16 conversions) | 125.9, 110.0 (16 and 15 conversions) |
| DCO phase noise, kicks and .noise | 128.7 | not run |
| refbuf jitter, kicks and .noise | 22.7 | not run |
| Gain measurement, with the loop's compilation | 4.7 | 4.9 |
| Jitter run, 265,000 cycles | 1.1 | not run |
| Jitter transfer, eight runs | not run | 8.2 |
| Temperature ramps, six runs of 10.3 million cycles | not run | 71.1 |
| Cold starts | not run | 0.1 |
| Whole run | 305.9 | 540.3 |

The ngspice decks take 84 % of the supply-end run and 99 % of the nominal one. Of the phase noise stage, the kick transient of three rings over about 20 ns at a 1 ps step takes about 115 CPU-s.

## 2 What was cut

At the supply ends the DCO noise is the plan's white budget with no flicker. Its flicker bank still held 18 sections of zero gain, and each drew a normal sample every reference cycle, which was about three quarters of the loop's time. A noise with no flicker now has no sections. The ramps fell from 11.4 to 12.5 CPU-s each to 2.8 to 2.9, and each transfer run from 1.0 to 0.3 CPU-s. The TDC conversion of the loop no longer builds an array on every cycle, which gives exactly the same words.

The characterisation is unchanged, so model_fit.json was the same to the last digit before and after at slow and 0.665 V, and so were every TDC, coarse code, g, r and cold start figure. The cold starts are noiseless, so lock_time stayed at 4.528 µs, and the jitter run at nominal supply keeps its flicker sections. The transfer and ramp runs draw their white DCO and reference samples from a sequence without the unused draws in between, so their noise is the same process in another realisation. Their figures at slow and 0.665 V moved as follows from commit 7eb3a90 to commit 2b5f95e, whose run at typical and 0.70 V gave every figure as before in 304.2 CPU-s.

| Figure | Before | After |
|---|---|---|
| bandwidth_mhz, eight lock points and seeds | 1.9536 to 2.1981 | 1.8085 to 1.9172 |
| peaking_db, eight lock points and seeds | 1.3056 to 2.2019 | 1.3083 to 1.8988 |
| ramp_peak_error_ps, worst of six | 117.604 | 117.083 |
| ramp_peak_error_ps, each run | 9.341 to 117.604 | 9.444 to 117.083 |
| ramp_slips, ramp_lol_flags | 0, 1 | 0, 1 |
| cpu_s | 540.3 | 457.0 |

The realisation alone moves the bandwidth by about 0.2 MHz and the worst peaking by 0.3 dB, so the worst peaking at slow and 0.665 V now lies below 2 dB. The peaking row still misses at the other supply ends (Blare loop model, section 5), and its cause, the width of code 0, is untouched.

## 3 What was kept

Every deck that remains feeds the fit once. The coarse bank runs at both calibration temperatures, because each ratio takes its code from the bank of its own calibration temperature. The bands of the five codes so chosen run at −40, 25 and 125 °C, since every one of them serves a ramp over the whole range and the band is quadratic in temperature. The TDC runs at both ends of the ramp. The phase noise and refbuf decks run only at typical and nominal supply, where the jitter row is judged, and no other run repeats them. A shorter DCO measurement, fewer TDC probes or a looser tolerance on the far conversions would each move the fit, so none was made. Each DCO deck begins with a pilot run at a 0.5 ps step that sizes its time step. It holds about a tenth of a band deck's time points, and it belongs to the DCO bench.

## 4 Toggle-flop TDC and the trim

With the toggle-flop TDC and its trim units, the supply-end runs at typical took 1390 to 1716 CPU-s against the budget of 900 CPU-s (Blare loop model, section 5). A TDC conversion now costs 14 to 22 CPU-s, against about 7.5 CPU-s before, and each temperature needs 33 to 37 conversions to close code 0's two edges to 0.05 LSB at one and at five trim units. The TDC stages took 510 to 780 CPU-s a temperature, and the DCO stages about 240 CPU-s a run.

Two cuts were made. The decks run at the default charge tolerance, which ngspice tightens by itself on a deck that stops on a short step, and the trim pins are stepped on the CKR edge before each conversion, so that probes at both trim counts share a deck. Together they took the TDC from 650 to 780 CPU-s a temperature to 510 to 585. The budget is still missed by about half. Closing the edges at five units to 0.1 LSB instead of 0.05 saves two conversions a temperature and moved the unit by up to 0.045 LSB on the test transfers, so it was not made.
