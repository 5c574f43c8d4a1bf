# Decoder accepted every sampler word

The first decoder encoded any sampler word into a code. With the first RTL, the cases below were applied to blare_tdc_decode at offset 7.

| Capture                                          | Code of the first RTL |
|--------------------------------------------------|-----------------------|
| no sampler set, LAP 0, DONE high, SIGN 1 (latched ring) | -7             |
| {Q3} and {Q9, Q10}, LAP 0                        | +4                    |
| stale {Q8, Q9} and new {Q2, Q3}, LAP 1           | +20                   |
| LAP 7, DONE low, SIGN 1 (idle TDC)               | +48                   |
| LAP 5, DONE high                                 | +48                   |
| raw 4, below the offset                          | -3                    |

The OR tree merges the ends of two groups into one position, so a stale group left by a TDC that was not cleared reads as a plausible small code. DONE low served both for a pulse still alive and for a TDC that never converted, so a dead TDC drove the DCO up at full scale. A ring latched past full scale gave a small code of the wrong sign.

The decoder now gives every capture a class (valid, saturated, none, corrupt), the filter holds on none and corrupt, the lock detector counts them as missed conversions and a saturated capture as an error beyond the loss bound. The first capture after reset or after loop_enable rises is skipped, since no TDC reset preceded it. The cases are in bench_decode (latched_ring_is_saturated, idle_lap_7_is_no_conversion, corrupt_words) and bench_logic (first_capture_after_reset_is_ignored, first_capture_after_enable_is_ignored).
