# Temperature ramp calibrated at 125 °C

The ramp rows must hold from calibration at either end of the temperature range, because a loop calibrated hot sees its offset pulse shrink as it cools.

## 1 Failures

With the one-shot offset trim of the earlier logic, the model bench's ramp calibrated at 125 °C raised one loss-of-lock flag at each of N = 14, 16 and 18 at slow and 0.735 V (`signoff sim signoff/blare.toml model --corner slow --at vdd=0.735` on the model bench of this change, before the logic's tracking trim was merged), with peak errors of 11.2, 11.2 and 56.7 ps. Calibrated at −40 °C the same run raised none.

The first ramp from 125 °C also took the coarse code of the band search at −40 °C, since the bench characterised the coarse bank there only. At typical and 0.735 V the medium codes within 32 of mid then could not reach N times the reference at 125 °C for N = 14 and 16, and the loop never locked: millions of carries, peak errors of about a millisecond, and no loss-of-lock flag, since the lock flag was never set.

## 2 Fix

The logic's trim now follows the offset in lock (Blare architecture, section 11). The bench characterises the coarse bank at both −40 and 125 °C, takes each ratio's coarse code from the bank of its calibration temperature, as the band search would, and characterises the bands of every code so chosen at −40, 25 and 125 °C. The transfer run takes the coarse codes of the calibration temperature nearer the corner's.

## 3 Open

With the tracking trim merged, the same run at slow and 0.735 V still raises one loss-of-lock flag in each of the six ramps, from −40 °C as well as from 125 °C, with no slip. A recorded run of the N = 16 ramp from −40 °C (the bench's own fit of that run) shows why: on the way down, near 101 °C, the late tip code falls from 10 to 9 while the early one stays higher, so the register of 10 classes the late conversions at the tip as corrupt. The lock detector counts them as missed conversions and drops lock after four in 16 captures. The trim would step down only after four lower codes with both signs among them, and the early side never gives one, so it never steps down and lock drops again and again. The rule that the trim follows and the missed-conversion limit belong to the logic, and neither is changed here.

At typical and 0.665 V five of the six ramps raise one flag each as well (`signoff sim -j 1 signoff/blare.toml model --corner typical` on commit 79d2bc1), with no slip and peak errors below 17 ps, and at typical and 0.735 V none does. The cause at typical and 0.665 V was not traced.
