# Close-step decode crept in on codes of one

Before the trim the close step decodes sign max(raw - m, 1). In the first build m was only the running minimum raw code, starting from none. Around the test plant at N = 18 with an offset pulse of 5.5 LSB, the first conversion after the PH drive gave raw 44, so m = 44, every later capture decoded as +1, and the loop crept back towards zero at one proportional step a cycle. m fell by about one code every six edges, the trim came 498 edges into the close step, and the step ended on its bound with code 3. Three of 240 starts over offset pulses of 5.0 to 9.9 LSB failed so.

The decoder then subtracted the smaller of m and the offset register, and the same 240 starts all passed the close step. Around the logic bench's slow plant (late offset pulse 9.93 LSB) from the reset value of 6, though, the codes at zero were +4 and -5, and the kicks they gave carried the phase over the 0.07 LSB in which raw 9 occurs. The trim set 10, raw 9 came as a corrupt capture in 15 % of the acquisition's captures, and lock came after 1933 edges, above 5 µs.

The decoder now subtracts the smaller of m and the register plus 8. A far capture decodes at most 8 LSB short of its code, and an offset up to 8 above the register gives codes of ±1 at zero. The trim itself still takes m. The nine starts of the logic bench's three plants from reset values then locked within 1404 edges, the slow N = 14 start trimming 9, and 239 of the 240 test-plant starts locked (logic-trim-rare-lowest-code).
