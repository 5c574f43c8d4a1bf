# Crossing runs killed by a parallel run

The first `make crossings` on this build ran two `signoff sim` commands of crossings/blare.toml at once. Sixteen of the 24 runs printed nothing and were recorded as failed, each with "expected one result line, found 0", while the other eight gave their figures.

## 1 Cause

`signoff sim` empties the configuration's run folder when it starts. The second run of the same configuration therefore removed the folder of the first while its bench was still writing there, and the first run ended without its result line.

## 2 Fix

tools/crossings.py runs the 24 benches one after another. This also keeps to one simulation a core, as the sign-off runs do.
