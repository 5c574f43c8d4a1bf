# Cold start at slow repeats the g measurement

At slow and 0.665 V, N = 14, the model's cold start from the registers' reset values locked after 1,627 reference edges, 5.21 µs, beyond the 5 µs of the specification's lock time (model bench in the CI run of 0a6c51e). The logic bench's slow plant gave the same start, 1,628 edges. Every other corner and ratio locked within 4.44 µs.

## 1 Cause

A trace of the Python copy of the logic on that run's fit shows two g measurements. The close step trimmed the offset to 11, while the fit's lowest raw code is 10, which the model's TDC gives only within about a quarter of an LSB of zero. The first time the phase crossed zero after the trim, two captures of raw 10 were classed corrupt and, being not valid, drove the filter from PH with a code of −64, which kicked the phase 16 ps late. The loop overshot to about 30 ps, and the close step ended there, on 32 captures within ±8 LSB at 3.2 ps an LSB.

The g measurement holds the integrator without the last proportional term. At a code of 8 that term is worth 0.32 LSB a cycle at Kp g = 0.04, so the phase drifted away from zero by about 0.3 LSB a cycle, the same way as the fixed 20-edge leading step, and the error climbed to 127 ps, where a capture saturated and sent the sequencer back. The second measurement began 2 ps from zero and ended on raw 10 at −2.9 ps, classed corrupt against the trim of 11, and the loop closed once more before the r measurement. The two returns cost about 330 edges.

With the trim fixed alone, the same start still failed: the close step then ended on a phase that crossed zero at about 0.3 LSB a cycle, and the drift carried three measurements in a row to saturation (code 4). At typical 0.735 V, N = 14, where g is 0.15 LSB a cycle a fine code, the fixed leading step moved the phase only 9 LSB, and the fourth segment crossed code 0.

## 2 Tried

Two changes to the close step were tried in the Python copy of the logic alone, with cold starts at N = 14, 16 and 18 on the model fits of all six supply-end runs of that CI run. Neither was kept, and the RTL was not changed.

| Change | Worst lock time | Result |
|---|---|---|
| none | 5.21 µs, slow 0.665 V, N = 14 | every start locks |
| band of ±4 LSB in place of ±8 | 5.13 µs, typical 0.735 V, N = 14 | slow N = 14 at 4.80 µs, the miss moves |
| a run that restarts when a code moves more than 4 LSB from the run's first | none, slow 0.665 V, N = 14 fails with code 4 | worse |
| the same with 2 LSB | none, slow 0.665 V, N = 14 fails with code 4 | worse |

## 3 Fix, attempt 1 on lock_time

Three changes were made together in the RTL and the Python copy of the logic.

1. From the trim until lock (close step, both measurements, gains and acquisition), a converted raw code exactly one below the trimmed offset steps the offset down by one code and is decoded on the lower offset on the same edge, so it is valid with code 0. A code two or more below stays corrupt. In lock the tracking trim is unchanged.
2. The close step still needs 32 consecutive valid captures within ±8 LSB, but ends on the first of them within ±1 LSB, so the proportional term that the measurements drop is small.
3. The g leading step runs until a valid capture reads 16 LSB or more from zero, at most 64 edges, and the return lasts as many edges, so the triangle starts 16 LSB from zero whatever g and wherever the close step ended.

Requiring the last 4 to 24 captures of the run within ±1 to ±4 LSB was also tried with change 3. It did not reduce the drift at the two starts that ended on a crossing (slow 0.665 V and fast 0.665 V, N = 14), which comes from the phase velocity, and it lengthened the worst start by up to 0.3 µs. Leading steps to 14 through 22 LSB were compared on the same starts and on the test plant of the cocotb benches. G counts slopes in whole codes, and where the readings repeat at the same place within a code the error adds up over the four segments, so the worst g moves by a few per cent from one step to the next: at 20 LSB one start of the test plant (N = 18, code 0 two LSB wide) read g 10.7 % low. At 16 LSB every start of the test plant's g case (three ratios, eight divider phases, code 0 two and 0.3 LSB wide) reads g within 7.3 %, every g reading of the six fits lies 4 LSB or more from zero, and every capture of their g segments 13 LSB or more inside full scale.

## 4 Runs

Cold starts of the Python copy (blare.model_loop.cold_start, as the model bench runs it) on the fit files of the six supply-end runs of the CI run of 0a6c51e, at the corner temperatures, from every register's reset value. Every start locks with one g and one r measurement and trims the fit's lowest raw code. The model's figures, not the schematic's.

| Corner  | Supply  | N = 14  | N = 16  | N = 18  |
|---------|---------|---------|---------|---------|
| slow    | 0.665 V | 4.53 µs | 4.20 µs | 4.26 µs |
| slow    | 0.735 V | 3.95 µs | 4.52 µs | 4.44 µs |
| typical | 0.665 V | 4.48 µs | 4.38 µs | 4.08 µs |
| typical | 0.735 V | 4.54 µs | 4.41 µs | 4.38 µs |
| fast    | 0.665 V | 3.83 µs | 4.31 µs | 4.30 µs |
| fast    | 0.735 V | 4.05 µs | 4.20 µs | 4.13 µs |

The worst is 4.54 µs (1,418 edges) at typical 0.735 V, N = 14, 0.46 µs inside the limit. Slow 0.665 V, N = 14 trims 11, steps down to 10 in the close step, and locks after 1,415 edges. g reads within −6.5 to +8.9 % of the fit's gain at the locked codes. The unchanged logic locked within 3.85 to 4.47 µs at the other starts on the same fits, so the new close-step end and leading step cost up to 0.21 µs at some starts.

Around the test plant of the cocotb benches with offset pulses of 5.9, 5.95, 9.9 and 9.95 LSB, all 96 starts over three ratios and eight divider phases lock without a repeated measurement. In 32 of them the close step trimmed one code high and the trim stepped down before lock, once in the close step, 9 times in a measurement and 22 times in acquisition. Before, 1 of the 48 starts at 5.9 and 9.9 LSB failed with code 4. The model bench was run again at the corner of the miss (`signoff sim signoff/blare.toml model --corner slow --at vdd=0.665 -j 1`, model fitted to the schematic block benches, 521 CPU-seconds). Its fit file is byte for byte that of the CI run, and it printed lock_time_us = 4.528 (N = 14 at 4.528 µs with offset 10, N = 18 at 4.256 µs), so the row lock_time is met there. Every other figure it printed equals the CI run's, as the presets mode that the other rows run is unchanged. The logic bench (`signoff sim signoff/blare.toml logic`) printed failures = 0 with no known miss, and its slow N = 14 start locked after 1,416 edges (Blare logic bench, section 4). The model bench was not run at the other corners, nor the lock, settle and inlock benches, which run the presets mode.
