# First run with doubled wire loads

`make wires-double` ran the whole configuration with every local net at 0.30 fF × cap_scale instead of 0.15 fF (`signoff run signoff/blare.toml -D wires=double`), on the netlists of commit a55865d, which equal those of commit 6183e77. This was before the repairs of findings M10, M11 and M13, so it shows what those repairs must also cover, and it is not the re-run that the doubled-wire work asks for. doc/results-double.md holds every figure of the run and doc/margins.md compares each row and block figure with the CI run of 6183e77. The run ended SIGNOFF FAIL.

## 1 What broke

| Part | Single wires | Double wires | Effect |
|---|---|---|---|
| TDC, early side | converts at every corner | at typical and fast, early conversions near zero read saturated, with no sample set and DONE high | the tdc bench stops at typical and fast, the model bench's bisection finds no valid conversion near zero at any corner, and every model row has no figure |
| TDC offset pulse | 6.99 LSB typical, 3.70 fast, 10.15 slow | 5.20, 2.15 and 8.20 LSB | the pulse of the early side no longer survives the first lap near zero error |
| DCO fine gain | 0.69 MHz a code at typical, −40 °C | 0.45 MHz a code | 33 to 39 % lower at every corner, because each fine capacitor sits in series with its wire |
| DCO medium step | 15.0 MHz at typical, −40 °C | 15.6 MHz | 1.6 to 4.6 % higher, so r rises by about 60 % |
| lock and inlock starts | drift within 0.2 fine code | 0.25 to 0.35 fine code at typical and fast | the same drift in MHz is more fine codes of the smaller step, and the bench stops on its drift check |

The settle bench locked at every corner, the inlock bench ran at slow, the DCO rows kept their margins (fmax fell from 23.8 to 20.5 GHz at slow and hot), and the logic and reset benches and both planted faults gave the same results.

## 2 Next

The early side of the TDC needs an offset path whose pulse holds at doubled wire load (finding M11's shared offset path). The fine bank's step must be set with its wire included, and the drift check of the whole-deck starts should hold the drift in MHz against the fine step that the bench measures at that corner. The doubled run is then repeated with the single-wire run, as the doubled-wire work asks.
