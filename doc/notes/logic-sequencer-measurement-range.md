# Gain measurement carried out of the TDC range

The first sequencer measured g with four open-loop segments of an 8-code fine step in the order + - - +, started after 16 consecutive valid captures, with the filter's whole fine code held. Around the test plant at N = 16 the code began the measurement at -34 LSB and the first segment drove it past -41, where captures stop being valid, so the start failed with code 4. Three causes added up. The held fine code kept the last proportional term, about 3 codes at a code of 34, which left the DCO 0.8 LSB a cycle off. The + - - + order swings the code 23 LSB either side of its start whatever that start is. And 16 valid captures in a row also happen while the loop still slews through the TDC range at the close gains.

The measurement now holds the integrator's own code, without the proportional term. The steps alternate, the first towards zero code, and the fine step is 4 codes, which halves the swing and keeps G = 256 g by counting each slope twice. The close step ends on 32 valid captures in a row within 8 LSB of zero, which a loop slewing by half an LSB a cycle cannot give. A capture that is not valid inside a segment sends the sequencer back to the close step, at most three times. With the close gains raised to Kp g = 0.04 and Ki g = 0.00125, 36 plant cases (N = 14, 16 and 18, three residues, four divider phases) all measured at the first attempt, with g within 7 % of the plant's value. These runs used the plant of tests/logic/plant.py, not a model of the circuits.
