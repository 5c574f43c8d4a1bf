# Crossings of code 0 on a drifting loop

The first crossing of code 0 ran its three legs for a fixed number of edges, 20 up, 40 down and 20 up, on the held integrator. Around the fast plant of the logic bench (tests/cases/logic_plant_fast.json, N = 14) the loop still drifted by about 0.11 LSB a cycle when the lock count reached 32, because code 0 was 3.3 LSB wide there and the integrator hardly moves while the code reads 0. The crossing's own rate of 0.1 LSB a cycle then did not reverse the phase, which ran away to 11 LSB in one direction, and the counts of codes 0 and ±1 meant nothing.

A second build ended each leg on a code: the first on code −2 or below, the middle on +2 or above, the last on 0 or below, each within 64 edges. Crossings then completed in lock, but at fast N = 18 the middle leg needed about 68 edges across a wide code 0 and timed out on every try, and a first crossing that drifted faster than its rate still carried the phase 11 LSB out before the bound.

Its estimate 2 n0 / (n+1 + n−1) also settled code 0 at 1.26 to 1.35 LSB, measured from the plant, because the rounded tip widens codes ±1 as well as code 0. Around the fitted plants codes ±1 were 1.06 to 1.61 LSB wide and codes ±2 1.01 to 1.17 LSB.

## Fix

Each leg now turns on code ∓3 and ends on code 0, with a bound of 128 edges, and the middle leg counts codes −2, 0 and +2, so E = 2 n0 − (n+2 + n−2). A saturated capture or a valid code of magnitude 5 or more stops the crossing without a change. The Python copy, the compiled copy and the RTL were changed together. Around the fitted plants with the Python copy, the level settles 470 to 2840 edges after lock with code 0 1.12 to 1.19 LSB wide at every corner and N, lock comes on the same edge as with the crossings off, and no start flags loss of lock.
