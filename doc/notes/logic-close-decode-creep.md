# Close-step decode crept in on codes of one

Before the trim the close step decodes sign max(raw - m, 1). In the first build m was only the running minimum raw code, starting from none. Around the test plant at N = 18 with an offset pulse of 5.5 LSB, the first conversion after the PH drive gave raw 44, so m = 44, every later capture decoded as +1, and the loop crept back towards zero at one proportional step a cycle. m fell by about one code every six edges, the trim came 498 edges into the close step, and the step ended on its bound with code 3. Three of 240 starts over offset pulses of 5.0 to 9.9 LSB failed so.

The decoder now subtracts the smaller of m and the offset register. From the reset value of 6 a far capture decodes near its true code, while an offset below the register still gives codes of the right sign, ±1 until m reaches it. With the register above the offset, as at fast, the codes near zero are ±1. With the register below it, as at slow, they are ±(offset - 6), which still changes sign at zero. The trim itself still takes m. The same 240 starts then all passed the close step.
