# Cold start at slow repeats the g measurement

At slow and 0.665 V, N = 14, the model's cold start from the registers' reset values locks after 1,627 reference edges, 5.21 µs, beyond the 5 µs of the specification's lock time (model bench in the CI run of 0a6c51e). The logic bench's slow plant gives the same start, 1,628 edges. Every other corner and ratio locks within 4.44 µs.

## 1 Cause

A trace of the Python copy of the logic on that run's fit shows two g measurements. The first begins about 30 ps from zero, near the edge of the close step's ±8 LSB band at 3 ps an LSB, and while its leading step and segments run open loop the error climbs to 127 ps, where a capture saturates and sends the sequencer back to the close step. The integrator still held a frequency residue when the close step ended, so the open-loop phase drifted by about 100 ps over the measurement. The second measurement begins 2 ps from zero and ends on a corrupt capture at −2.9 ps, a raw code one below the offset of 11 that the close step trimmed, and the loop closes once more before the r measurement. The two returns cost about 330 edges.

## 2 Fix

Not built. The close step must end only when the phase has stopped slewing as well as lying within the band, for example on 32 captures within ±8 LSB whose first and last differ by less than a few LSB, so that the open-loop measurements start settled. The row stands on the pending list with this cause.
