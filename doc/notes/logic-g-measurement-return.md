# Gain measurement read across code 0, then left the phase off zero

The g measurement stepped the fine code by 4 codes in four 12-edge segments of alternating sign, the first towards zero, so the phase ran a triangle through zero and most segments read one end in code 0 or on its other side. The width of code 0 then entered the slope. Around the test plant over 15 starts at N = 14, 16 and 18, g read 11.5 % low with code 0 two LSB wide (offset pulse of a whole number of LSB) and from 10.7 % low to 6.8 % high with code 0 0.3 LSB wide, against 4 % with code 0 one LSB wide.

A 20-edge leading step away from zero now comes first, so that the triangle lies on one side of code 0, and a segment whose two readings are not both outside code 0 and of one sign sends the sequencer back to the close step as an invalid capture does. Over 144 starts with code 0 from 0.5 to 2 LSB wide, a 16-edge leading step still needed 10 repeats and a 20-edge one none, with codes up to 28 LSB.

The leading step at first ended the measurement with the phase about 20 LSB off zero. The second close step then pulled it back and wound the integrator down by about 3.5 fine codes, ended on its 32 centred captures while still slewing by about 0.4 LSB a cycle, and the r measurement drifted into saturation at offsets of 9 LSB. The measurement now ends with a 20-edge return towards zero before the loop closes again. Over 240 plant starts with offset pulses of 5.0 to 9.9 LSB and code 0 from 0.2 to 2 LSB wide, g then read within -7.3 to +9.9 % in every start that locked, with codes up to 30 LSB, and test_g_from_readings_outside_code_zero holds it to 10 % over 24 starts at each of two widths. These runs used the plant of tests/logic/plant.py, not a model of the circuits.
