# Medium-step measurement clipped by the fine bank

The r measurement first stepped the medium code by +1 and -1 on alternate segments, each with the opposite fine step of D = 20 codes. At N = 18 the integrator sat at 44 codes after the close step, so the segments with a fine step of +20 asked for fine 64 and beyond. The fine code clipped at 64 and r read 26.1 codes against the plant's 22.5.

The medium step is now applied on the first and third segments only, with the two others at the held codes, and its direction follows the integrator: up, with fine - D, when the integrator is at least D + 2 codes, and down otherwise. Either way the fine code stays inside 0 to 64 for any D up to 31, and the two plain segments still cancel a constant frequency error. The margin of two codes covers the last update of the integrator on the edge that starts the measurement. The same plant case now reads r = 23.1 codes, and N = 14 and 16 read 17.3 and 20.0 against 17.5 and 20.0.
