# Run cost of the toggle-flop TDC

## 1 Failure

The toggle-flop TDC has 31 devices a stage (4 in the line stage, 12 in the one-shot sampler and 15 in the flop) against 15 before, and each pass of each stage now fires a one-shot whose 20 to 35 ps clock edges the simulator must follow. Every bench that simulates the TDC on transistors outgrew its CPU budget a run. The table gives the runs of the CI replica of fbe1f0e, eight bench runs at once on 8 cores, against the budgets of the plan and the CI run of 6183e77 on the old samplers.

| Bench run | CPU-s, CI replica of fbe1f0e | CPU-s, CI run of 6183e77 | Budget |
|---|---|---|---|
| dco | 182 to 228 | 90 to 127 | 360 |
| tdc | 1989 to 2071 | 733 to 804 | 1800 |
| tdc_mismatch | 2587 | 1067 | 2700 |
| lock | 2344 | 1344 | 2400 |
| model | 864 to 1547 | 339 to 497 | 900 |
| settle | 2008 to 2836 | 856 to 1185 | 1200 |
| inlock | 990 to 1504 | 562 to 686 | 900 |

The model bench's TDC conversions cost 14 to 22 CPU-s each against about 7.5 before, and each temperature needs 33 to 37 of them. The settle deck holds the TDC on transistors beside a behavioural oscillator and divider, so it grew the most.

## 2 Effect on CI

The replica took 90 minutes 47 seconds against the 60 of the plan, with 9.09 CPU-hours of bench time and 15 runs over their budgets. signoff starts the tdc, tdc_mismatch and model runs first and the lock, settle and inlock runs only as those end, so the settle runs set the length of the whole run. The time-outs of the settle and model benches were raised to 110 and 60 minutes, twice their longest runs, so that a run is not cut short; their budgets in the plan were not changed, and every run over budget stands on the pending list (bench_cpu).

## 3 Fix

Not made yet. The candidates are a shorter open-loop sweep in the settle bench, fewer bisected conversions in the model bench's TDC fit at the supply ends, and a sampler whose clock edges are slower where the flop allows it.
