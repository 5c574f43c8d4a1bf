# Offset trimmed on a single fast sweep through zero

The first close-step trim took the running minimum m once it had held over 64 conversions, with both signs counted from the conversion that set it. Around the model's cold-start plant with an offset pulse of 7.6 LSB at N = 16 (the case of test_cold_start_locks_through_the_sequencer in tests/test_model.py), PH drove the phase through zero at about 0.5 LSB a cycle, so raw 7, which occurs only within 0.4 LSB of zero, was never captured. The conversion that set m = 8 was late and the ones after it early, so both signs were seen while the phase swung out to 30 LSB, and the trim set 8. The r measurement, which runs near zero, then met raw 7 as corrupt captures three times and the start failed with code 4.

The sign of the conversion that sets m no longer counts, so the phase must cross zero again after m was set before the trim is taken. The same start now trims to 7 and locks after 1278 reference cycles. The Python copy and the RTL changed together, and test_close_trim_waits_for_the_minimum_to_hold gives the rule's known answers.
