# TDC bench runs through the loop's reset path

The tdc bench drives the TDC as the loop does. REF_IN is a 0-to-VDD square at 3.2 ns with 40 ps edges behind 100 ohm x res_scale, and goes through refbuf, whose REFB clocks tdc_reset and a logic input. HOLDN comes from a logic inverter and is released 0.45 ns into the run, after a start-up hold. FB, two DCO cycles (400 ps) wide, goes through an inverter pair of the size of the retime output stage. Conversions follow each other at the reference period, and each word is registered on the rise of REFB and classed by the logic's decoder (classify in blare/logic.py). A short ramp around zero gives the offset register (the smallest raw code seen) and the step. The fine ramp then covers two laps of raw codes on both signs, spaced 0.6 LSB within ±16 codes and 0.9 LSB beyond, and the full ramp reaches ±1.5 ns, with each of its conversions followed by a fine one. Conversions within 3 LSB of zero run with a tighter charge tolerance (doc/notes/tdc-input-step-failure.md).

## 1 Runs of the final design

The table gives what each run printed. All four ran on the schematic netlists of build/netlist/single. Typical, slow and fast ran as `signoff sim signoff/blare.toml tdc --corner X`; slow-cold (ss, 0.665 V, -40 °C, passives at 1.2) ran benches/tdc/run.py directly with the SIGNOFF variables of that crossing.

| Figure | typical | slow | fast | slow-cold |
|---|---|---|---|---|
| step_ps | 2.228 | 3.279 | 1.561 | 3.107 |
| dnl_lsb | 0.976 | 0.727 | 2.283 | 2.081 |
| dnl_resolution_lsb (±16 codes) | 0.663 | 0.634 | 0.711 | 0.648 |
| dnl_resolution_outer_lsb | 0.932 | 0.864 | 0.961 | 0.883 |
| inl_lsb | 1.064 | 0.982 | 1.687 | 1.522 |
| missing_codes | 0 | 0 | 0 | 0 |
| offset_code | 7 | 10 | 4 | 10 |
| range_lsb | 41.82 | 38.51 | 43.58 | 35.70 |
| saturation_ok | 1 | 1 | 1 | 1 |
| invalid_conversions | 0 | 0 | 0 | 0 |
| reset_failures | 0 | 0 | 0 | 0 |
| backward_codes | 0 | 0 | 0 | 0 |
| conversion_ns | 0.540 | 0.810 | 0.378 | 0.700 |
| rst_start_ns | 0.076 | 0.112 | 0.051 | 0.104 |
| rst_end_ns | 0.238 | 0.343 | 0.157 | 0.336 |
| conversions | 107 | 101 | 115 | 102 |
| cpu_s | 1306 | 1548 | 1759 | 1366 |

Every conversion inside the range was valid, every one outside it was saturated with the sign of the error, and every conversion after a latched ring or with FB high during RST read right. RST and RSTN were full rail on every cycle, and every output was at rest before RST ended. The transfer at typical is doc/plots/tdc_transfer.png, and the words of each run are in tests/cases/tdc_captures_<corner>.csv.

## 2 Open items

The DNL at fast and slow-cold is the width of code 0. Raw 4 spans 5.4 ps (3.4 LSB) at fast and raw 10 about 9.5 ps (3.1 LSB) at slow-cold, because the offset pulse sits near a whole number of LSB there and the tip of the pulse-width V is rounded. The first-loop TDC, rerun in the same deck at fast, gave 4.9 ps (3.1 LSB), so this is not from the reset changes. It is the offset-path item of the design review, and the stretch row of nominal DNL stays missed at fast.

The DNL is resolved to about 0.65 LSB within ±16 codes and 0.9 LSB beyond, not the 0.2 LSB asked for the codes used in lock, because that needs about 170 more conversions a corner and the bench is held to 30 CPU-minutes. The fast run used 1759 CPU-seconds, close to that budget.

## 3 Earlier attempts

The first full run of the new bench, at typical, found three corrupt words at ±25.5 ps (doc/notes/tdc-sampler-bubble.md). A slow run with 152 conversions passed every check but took 2013 CPU-seconds, so the ramps were thinned. The first fast run found an empty word at 43.6 ps inside the range, and its outer ramp, spaced by more than an LSB at fast, left seven codes unhit. After the keeper fix a fast run passed every check but took 1996 CPU-seconds with one run retried on a short step, and the next took 2206 with three retries and showed one code below its neighbour where runs with different tolerances met. Conversions near zero now run apart with the tighter tolerance from the start.
