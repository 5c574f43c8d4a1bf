# TDC fit near zero error

The model's TDC must convert near zero error as the circuit does, because the width of code 0 sets the loop's small-signal gain in lock.

## 1 Failure

The earlier fit took a sharp pulse-width V, raw = floor(|e - zero|/step + offset) on each sign, from eleven conversions 0.2 LSB apart across zero and four far ones. On the schematic its margins came out negative at most corners (−0.19 to −0.77 LSB), so no offset explained the codes, and it trimmed the register to floor(min(late, early)). The circuit's tip is rounded by about 1 ps (note "Rounded offset pulse near zero error"): at typical every conversion from −1.97 to −0.80 ps reads raw 7, where the sharp V predicts raw 6 for some of them, raw 6 never occurs, and code 0 is about 2 LSB wide on the tdc bench against the 0.12 LSB of the old fit.

A first repair kept the straight V and clipped it at each sign's tip code. It explained the conversions at the tip, but on a rounded test transfer the conversions just past the edge of code 0 still lay 0.1 to 0.3 LSB above the straight line through the far codes, and the margin went negative again.

The hyperbola alone failed in turn at typical, 0.665 V and 125 °C (`signoff sim signoff/blare.toml model --corner typical`, margin −0.18 LSB). There a late conversion between 0.1 and 0.6 ps after the arbiter's zero read raw 8, the conversions from 0.6 to 3.5 ps after it read raw 7, and the next ones raw 8 again. When both edges reach the pulse generator almost together the pulse is wider than the rounded V gives, so the late side is not monotonic next to the zero.

## 2 Fix

Each sign now follows the hyperbola raw = floor(offset + sqrt((|e - zero|/step)² + rounding²)), which is the straight V far from zero and is lifted by the rounding at the tip. Within a band next to the zero, fitted for each sign and zero where no conversion asks for it, the code is at least the tip code plus one. The fit keeps the tip code that the conversions show, so no model code falls below it. The conversions are placed by bisection: a first deck holds four far conversions for the step and six probes around zero, and each later deck holds one probe for each of the arbiter's zero and the two edges where the tip code of each sign gives way to the next beyond the band, at most three decks a temperature. The fit searches the zero within its bracket, the step and each sign's rounding, and keeps the widest range of offsets that explains every conversion. A negative margin stops the bench with the figure printed. The register is the smaller tip code, as the logic's trim leaves it.

The test cases are two rounded transfers shaped like the tdc bench's typical and slow captures, with a code 0 of 1.99 LSB at typical and an early tip one code above the late one at slow, and a third with the lifted band of typical at 0.665 V and 125 °C. The fit finds the tip codes, the register, and the width of code 0 within 0.2 LSB from 16 conversions or fewer.

## 3 Rounding beyond 1.5 LSB

At fast, 0.735 V and 125 °C (`signoff sim -j 1 signoff/blare.toml model --corner fast --at vdd=0.735` on the merged build) the fit stopped the bench with a margin of −0.012 LSB. Its late rounding sat at the grid's top of 1.5 LSB: every late conversion from −1.0 to 2.9 ps read raw 4, the next one raw 5 at 3.6 ps, so the late tip spans about two LSB on its own. The rounding grid now reaches 2.0 LSB in the same 0.05 LSB steps. On the sixteen conversions of that run the fit then explains every code with a margin of +0.055 LSB, a rounding of 2.0 LSB and a step of 1.87 ps. A finer grid of steps and zeros alone left the margin at −0.009 LSB.
