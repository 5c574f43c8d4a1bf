# Coarse search above the divider's limit

The first sequencer searched the coarse code in binary, from 16 down to bit 0, like the plan's step 2. The test plant was then given a divider that counts every other DCO edge above 7.3 GHz, the limit that row S1 of the design review record gives. At N = 18 with the plant's DCO at 5 GHz for mid codes, the second trial, coarse 24, ran at 8.6 GHz. The divider read it slow, the search kept climbing to coarse 28, and the check step passed on the halved count, so the loop closed at twice the target and never settled. With the DCO 50 % fast at mid codes, as at a fast corner, the first trial at coarse 16 already crossed the limit at N = 16. Row S1 of that record had limited only the medium search.

The coarse search now steps up from code 0 over 8-cycle windows and stops at the first code that reads fast, so no trial runs more than one coarse step above the target, and the medium search adds at most half its range. Every trial stays under about 1.2 times the target, 6.8 GHz at N = 18. The steps cost 12 edges each, so the coarse search takes 204 edges at N = 16 against 180 before, and at most 384. With the same plant and divider limit the loop now locks at N = 14, 16 and 18 for DCO centre frequencies of 5.0 to 7.5 GHz, and the highest search frequency was 5.72 GHz. A DCO already above the limit at coarse 0 cannot be found by counting, and the search then closes the loop at the wrong frequency. These runs used the plant of tests/logic/plant.py, not a model of the circuits.
