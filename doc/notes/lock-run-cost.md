# Whole-loop run cost

The plan costed the whole transistor loop at 6.5 us per device per Newton iteration and three iterations a time point. The whole deck holds about 950 devices (543 in the analog blocks, 109 kit inverters at the logic pins and eight kit flip-flops as the serializer load) and 9,700 equations. A 9.6 ns open-loop start measured 12.5 to 15 ms a Newton iteration and four to five iterations a time point, about 21 s of CPU for each nanosecond at a 3 ps maximum step. The 300 ns lock run of the plan therefore takes close to two CPU hours, which does not fit the CI budget. The CI run of the lock bench covers the first 24 reference cycles after the phase step, and the full run is the make target `lock` (96 cycles). KLU cut the solve time by a quarter, so every lock deck uses it.
