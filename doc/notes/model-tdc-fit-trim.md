# TDC fit with the offset trim

The model must place code 0's two edges well enough to set the offset trim, because near one LSB a tenth of an LSB of offset moves code 0's width by 0.3 to 0.6 LSB.

## 1 Failure

With doubled wires the TDC fit stopped four of the six model runs at the supply ends. Three stopped on a conversion that the decoder classed invalid, met by the bisection near zero, when the old samplers left an empty word with DONE high. One stopped on a conversion 0.019 LSB outside every rounded V, while the widest bracket of the same fit was 0.24 to 0.44 LSB. The fit then refused a conversion whose place it could not know to better than a quarter of an LSB. Its brackets were also too wide to set a trim of a quarter LSB a unit.

## 2 Fix

The toggle-flop samplers no longer leave an empty word, so an invalid conversion is a TDC failure and still stops the bench. A conversion outside the fitted curve by less than the fit's resolution is accepted, and a larger misfit is reported on stderr without stopping.

The bisection now closes the edge of each sign's tip code to 0.05 LSB at one trim unit and at five, and the arbiter's zero to 0.2 LSB. Each sign's curve is moved through its two edges, which fixes its rounding and offset for a trial unit, and the unit kept is the one under which the conversions near zero lie deepest inside their codes. On six test transfers shaped like the tdc bench's captures (unit 0.2 to 0.3 LSB, rounding 0 to 2 LSB) the unit came out within 0.04 LSB, and code 0 at the level that the fitted curve centres measured 0.82 to 1.05 LSB on the true transfer. The remaining error comes from the step, which rests on four far conversions and is off by up to 10 %.

## 3 Known miss

With the lifted band next to the zero (a late conversion within 0.3 LSB of the zero reading one code above the tip), the edges pull the late rounding to 0, and the curve shows a code one below the tip at one unit that the circuit never gives. The test case stays in as a known miss.
