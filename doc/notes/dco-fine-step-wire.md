# DCO fine step that followed its wire

The first run with doubled wire loads found the fine gain 33 to 39 % lower at every corner. The fine unit was a 0.155 fF capacitor from a ring node to an inner node X, which a one-fin pMOS tied to VDD when the bit was low. With the switch open, the capacitor sat in series with the wire and junction of X, about 0.2 fF, so the step, about C²/(C + Cp), followed the wire. The logic measures the fine gain, but the lock and inlock starts then drifted by more than 0.2 of the smaller fine code, and r rose by about 60 %.

## 1 Fix

X now carries a fixed 4.0 fF capacitor to VDD, so that its wire is a small part of Cp, and the coupling capacitor grows to 0.62 fF to keep the step near its old value. A wire of 0.15 fF more on X then lowers C²/(C + Cp) by about 3 %. The switch has eight fins, whose 0.9 kΩ on resistance at typical shorts the 4.6 fF of X within about 4 ps. The bias resistor falls from 2 MΩ to 200 kΩ, so that X still settles within about 1 ns at typical. The ports stay A, F and VDD. Every capacitor and resistor is scaled by cap_scale and res_scale as before, so the step follows the passive corners as the old unit did.

A MOS gate capacitor without an inner node was also tried, in probe decks that swing one unit's ring pin 0 to VDD at 5 GHz. With its gate on the ring node and its source and drain on F it must be an nMOS to raise the frequency with the bit, and an nMOS needs a VSS pin, which the lock bench's pin-load decks do not give the unit, so the form tried was a pMOS with its source and drain on the ring node and its gate on F. Its step does not move with the wire. It follows the threshold against the swing, however, and came out 0.68 to 0.82 times the old unit's at slow and 1.84 to 2.14 times at fast for one size, so the fine gain could not stay within about 25 % of the old one at every corner.

The fix costs tuning range. An open unit now loads its ring node with about 0.55 fF against 0.09 fF, about 30 fF more over the bank. The top of the middle band at slow and 125 °C fell from 6.88 to 5.94 GHz, and the coarse code nearest 5 GHz there rose from 28 to 29 of 31. The highest frequency fell from 23.8 to 17.0 GHz there and from 34.3 to 26.0 GHz at typical and −40 °C, still far above the 5.625 GHz limit.

## 2 Fine pin

Each F pin loads its kit INVx1_ASAP7_75t_R with the eight-fin switch gate. In a probe deck of one unit behind the kit inverter, with the ring pin swinging at 5 GHz, a full F edge took 0.255 fC at typical and −40 °C (0.36 fF over the swing), 0.22 fC at slow and 0.32 fC at fast, against 0.030 fC for the old one-fin switch. The ring kicks back on F through the switch's overlap capacitance only, because X swings by about 0.09 V with the switch open and is held with it closed. F moved by 1.1 to 2.2 mV peak to peak over the corners, against 0.5 to 1.2 mV before. The probe decks were run outside the repository and are not committed. The lock deck's pin stand-ins take the fine gate load from the real unit at each corner, so they follow the heavier gate without a change. The settle deck puts that same load on every bank, enable and select input, so those inputs now carry an eight-fin gate as well. Run by hand on the single-wire cells, with the kit flip-flop taken from the kit's SPICE library, `benches/lock/pin_loads.py` measured a fine gate load with its 0.15 fF of wire of 0.530 fF at typical (0.197 fF before), 0.523 fF at slow and 0.567 fF at fast. Its check of the output pin's stand-in against the kit inverter gave 0.21 ps in delay and 10.6 % in edge at typical, 8.9 % at slow and 12.4 % at fast, within its 2 ps and 20 %, against 2.5 % before.

## 3 Measured

The table gives the dco bench's figures with single and doubled wires, from `signoff sim signoff/blare.toml dco --corner X -j 1` on the schematic netlists, with `-D wires=double` for the second figure. The change is that of the doubled run against the single one.

| Corner | Fine gain (MHz) | Change | Medium step (MHz) | r (fine codes) | fmin (GHz) | fmax (GHz) | Overlap (%) |
|---|---|---|---|---|---|---|---|
| typical, −40 °C | 0.672, 0.640 | −4.8 % | 14.82, 15.42 | 22.1, 24.1 | 2.087, 2.086 | 25.97, 23.86 | 1488, 1395 |
| typical, 125 °C | 0.723, 0.684 | −5.3 % | 16.30, 16.88 | 22.6, 24.7 | 1.829, 1.827 | 23.20, 21.32 | 1490, 1395 |
| slow, −40 °C | 1.076, 1.008 | −6.3 % | 23.48, 24.16 | 21.8, 24.0 | 1.292, 1.291 | 18.96, 17.11 | 1491, 1401 |
| slow, 125 °C | 1.109, 1.030 | −7.2 % | 25.34, 25.85 | 22.8, 25.1 | 1.133, 1.132 | 16.99, 15.37 | 1493, 1397 |
| fast, −40 °C | 0.393, 0.379 | −3.6 % | 8.76, 9.21 | 22.3, 24.3 | 3.452, 3.450 | 34.50, 32.26 | 1486, 1397 |
| fast, 125 °C | 0.447, 0.428 | −4.4 % | 9.93, 10.43 | 22.2, 24.4 | 3.022, 3.020 | 30.68, 28.67 | 1486, 1388 |

With single wires the fine gain is within 13 % of the old unit's (0.69 and 0.77 MHz at typical, 1.17 and 1.28 at slow, 0.39 and 0.45 at fast). Part of each change comes from the bench, which measures the gain at the coarse code nearest 5 GHz. The doubled wires slow that code by 0.3 to 1.7 %, and the gain falls with about the square of the frequency. The medium step rises by 2 to 5 % with the doubled wires on its own inner nodes, so r rises by about 10 %. The 64 units are identical and driven as a thermometer code, so the bank is monotonic by construction, and the mean step from code 0 to 63 agrees with the step over codes 24 to 40 within 1 %.
