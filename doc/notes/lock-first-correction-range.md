# Lock run at typical off by 30 ps after the first code correction

In the CI run of 0a6c51e the lock bench at typical did not lock: lock was set only on the last of its 57 cycles, the static error was −31.8 ps and the phase step only 5.4 ps. Every capture was valid and no slip occurred.

## 1 Cause

The change before that run kept the fine code within 20 to 44 after the first correction from the DCO alone, where the earlier range was 8 to 56. At typical the preset fine code then came out at 43.9, next to the top of that range, with medium 129. The open-loop probe read FB 114 ps off and the bench predicted a shift of −30 ps from the fine-only trim, but the deck moved by less, so REF landed 5.4 ps from FB instead of 20 ps and the DCO kept a frequency offset that the integrator took most of the run to remove. The lock run that locked after the settled start (doc/notes/corner-lock-runs.md, 3.18 ps residual, −0.86 ps static error) was made one commit earlier, with the 8 to 56 range, and the 20 to 44 range was not run on the lock bench before CI.

## 2 Fix

The first correction takes the 8 to 56 range again, as in the run that locked. On that code, after the CI run, `signoff sim signoff/blare.toml lock --corner typical` locked (phase step 22.3 ps, lock from cycle 26, residual 3.18 ps, static error −0.86 ps, model error 7.86 %, 1.98 mW, 2470 CPU-s), and the inlock bench passed at slow, typical and fast (model error 8.03, 5.65 and 3.74 %).
