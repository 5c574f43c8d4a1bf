# Cold start at slow repeats the g measurement

At slow and 0.665 V, N = 14, the model's cold start from the registers' reset values locks after 1,627 reference edges, 5.21 µs, beyond the 5 µs of the specification's lock time (model bench in the CI run of 0a6c51e). The logic bench's slow plant gives the same start, 1,628 edges. Every other corner and ratio locks within 4.44 µs.

## 1 Cause

A trace of the Python copy of the logic on that run's fit shows two g measurements. The first begins about 30 ps from zero, near the edge of the close step's ±8 LSB band at 3 ps an LSB, and while its leading step and segments run open loop the error climbs to 127 ps, where a capture saturates and sends the sequencer back to the close step. The integrator still held a frequency residue when the close step ended, so the open-loop phase drifted by about 100 ps over the measurement. The second measurement begins 2 ps from zero and ends on a corrupt capture at −2.9 ps, a raw code one below the offset of 11 that the close step trimmed, and the loop closes once more before the r measurement. The two returns cost about 330 edges.

## 2 Tried

Two changes to the close step were tried in the Python copy of the logic alone, with cold starts at N = 14, 16 and 18 on the model fits of all six supply-end runs of that CI run. Neither was kept, and the RTL was not changed.

| Change | Worst lock time | Result |
|---|---|---|
| none | 5.21 µs, slow 0.665 V, N = 14 | every start locks |
| band of ±4 LSB in place of ±8 | 5.13 µs, typical 0.735 V, N = 14 | slow N = 14 at 4.80 µs, the miss moves |
| a run that restarts when a code moves more than 4 LSB from the run's first | none, slow 0.665 V, N = 14 fails with code 4 | worse |
| the same with 2 LSB | none, slow 0.665 V, N = 14 fails with code 4 | worse |

## 3 Open

The second return, on a raw code one below a trim that landed one code high, is the failure that note "Trim one code above a rare lowest raw code" describes, and the close step's trim rather than its band looks like the place to mend it. The row stands on the pending list with this cause.
