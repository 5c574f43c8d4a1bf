# Second run with doubled wire loads

`signoff run signoff/blare.toml -D wires=double` ran the whole configuration again on commit 2866a08, whose netlists equal those of the CI replica of commit c9de96f. This run came after the offset delay shared by both signs (doc/notes/tdc-offset-line-copy.md), the fine cell of doc/notes/dco-fine-step-wire.md and the pin replacements of every kind (doc/notes/lock-pin-kinds.md), and it ran beside other work on the machine. It ended SIGNOFF FAIL. doc/results-double.md holds every figure of the run and doc/margins.md compares each row and block figure with the CI replica of c9de96f (single wires). The medium bank is still the binary one, since the bank of unit cells was not taken (doc/notes/dco-medium-unit-cells.md).

## 1 What the repairs mended

The whole loop now runs with doubled wires. The lock bench locked at typical (residual 2.47 ps, static error −1.67 ps, power 1.99 mW, model agreement 8.16 %), the settle bench locked at typical and fast, and the inlock bench counted the lock at typical and fast. The first doubled run had stopped the lock and inlock benches on their drift check, because the fine gain fell 33 to 39 %. The fine cell now loses 4 to 7 % of its step to the doubled wires. On the tdc bench, at each corner's own temperature, the conversions next to zero stay valid on both signs, and at slow the tdc bench measured a step of 3.61 ps, code 0 1.77 LSB wide and an offset pulse of 7.02 LSB with every conversion valid. The jitter estimate of the model at typical is 2.25 ps, against 2.03 ps with single wires in the CI replica of c9de96f. The DCO rows keep their margins (fmax 15.4 GHz at slow and 125 °C).

## 2 What still breaks

| Part | Double wires | Effect |
|---|---|---|
| TDC line and samplers | at typical a conversion at −36.79 ps and at fast conversions at −11.42 and −47.20 ps read no sampler set with DONE high, in laps 0 to 2 | the tdc bench stops at typical and fast, so tdc_step has one figure of three, and the tdc_mismatch bench stops on a conversion at 34.48 ps of seed 1203 |
| Model's TDC fit | at −40 °C the bisection meets conversions that are not valid (fast 0.665 V at 1.34 ps, slow 0.735 V at −21.7 ps, typical 0.665 V at −1.32 and 18.98 ps), and at fast 0.735 V no rounded V explains the conversions (the worst lies 0.019 LSB outside its code) | four of the six supply-end runs of the model bench stop, so lock_time, the ramp rows, bandwidth and peaking have two figures of six |
| Model's ramps | the two runs that fitted (slow 0.665 V, typical 0.735 V) each raise one loss-of-lock flag in a ramp, after which the phase error runs away | ramp_lol and ramp_phase_error miss there; their lock times are 4.66 and 4.52 µs |
| Pin replacements at slow | the pin-load deck's rise and fall charges of a pin differ by more than 10 % (1.52e-16 against 1.70e-16 C) | the settle and inlock benches stop at slow before they simulate the loop |

The TDC faults lie away from zero, on codes where the pulse dies next to a sampler that has already been cleared, so they are faults of the line and its samplers at doubled load, not of the offset path; the first-loop review's TSPC samplers (pending tdc_sampler_tspc) are the planned fix. The pin-load check at slow is the project's own guard on its replacement of the kit inverter; its 10 % bound on the charge asymmetry is met with single wires. Each of these is listed on the pending list with the doubled-wire work, which has had no design attempt on them yet.

## 3 Nets where the wire matters most

`make wires-double` also runs the dco bench with only the ring nodes' wires doubled (`-D wires=ring`) and the tdc bench with only the line's stage nodes, which also clear the samplers, and RST and RSTN doubled (`-D wires=line`), and the divider and retime block benches on both wire sets. doc/margins.md, section 3, gives their frequency and step changes. In the tdc bench RST and RSTN reach the TDC through a fixed 1 fF route of the bench deck in every set, about six times the single-wire estimate.

With only the ring nodes doubled, every DCO figure moved by less than 1 % (fmax by −0.91 % at slow and −40 °C, the fine gain by at most −0.46 %), so the ring's own wire estimate matters little. With only the line, sampler-clear and RST nets doubled, the TDC step rose by 6.8 to 9.0 %, the offset pulse fell by 7.5 to 13.1 %, and code 0 widened from 1.06 to 2.96 LSB at fast and from 0.61 to 1.16 LSB at slow, while every conversion stayed valid; so the line's wires move the loop's gain in lock through code 0 more than through the step. With every wire doubled, the divider still divided without an error at its bench clock (7.3 GHz at slow, 6.2 GHz elsewhere), but its terminal-count delay rose by up to 30 % (to 92.9 ps at slow), and the retime stage's setup margin at slow fell from 49.0 to 18.3 ps. The hold margins grew.

