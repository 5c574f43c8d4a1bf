# Pin loads with a charge for each edge

`benches/lock/pin_loads.py` measures every pin load as two capacitances, the charge of a rising full swing over the swing and that of a falling one. Each output pin replacement fits the bridge ramp and the digital delay of an edge on the capacitance of that edge, behind the common hold resistance. The linear capacitors that stand in for the logic's input pins and the serializer's clock pins take the mean of the two, because a capacitor holds one value. Each replacement is then judged by its own check against the kit cell on the same load, within 2 ps in 50 % delay and 20 % in 20 to 80 % edge.

The measurement still refuses charges that are not a number, a rising charge that is not positive, a falling charge that is not negative (edges swapped or a flat trace), and a run that lacks a trace.

## 1 Failure

Until now one capacitance was taken from the two charges, and the command stopped when they differed by more than 10 % of their mean. With doubled wires at slow the S pins measured 0.2287 fF on the rising edge and 0.2559 fF on the falling edge (1.52e-16 against 1.70e-16 C), 11.2 % apart. pin_loads.py stopped before its checks, and with it the settle and inlock benches at slow. With single wires at slow the same pins were 9.1 % apart, just inside the bound.

## 2 Cause

S0 gates N38 of div_counter, a 4-fin nMOS between MCB, which its pull-up holds high, and the inner node m_zero of the swallow select. In the load deck at slow with doubled wires, m_zero started at 6 mV and rose to 0.57 V through N38 while S0 was high. When S0 fell the node was left isolated near 0.5 V, because N39 is off (next0 low), and it leaked down only slowly. The gate therefore ends the cycle in another state than it started from, and the pin kept 18 aC over the cycle. The wire of m_zero is doubled with the others (0.3 fF against 0.15 fF), and the difference rose from 9.1 to 11.2 %. The probe wrote m_zero, MCB and the select nodes from a copy of that run's pin_kinds.sp and is not committed.

## 3 Loads of each edge

The table gives the capacitance of each edge where the two differ by more than 1 %, from pin_loads.py run alone on the schematic cells at slow (ss, 0.665 V, 125 °C), with the header and cell netlist that signoff wrote for the lock bench with doubled wires and the same lines by hand for single wires.

| Kind | Single, rise | Single, fall | Double, rise | Double, fall |
|---|---|---|---|---|
| S | 0.2285 fF | 0.2503 fF | 0.2287 fF | 0.2559 fF |
| RSTB | 0.4973 fF | 0.5132 fF | 0.4978 fF | 0.5142 fF |

Every other kind, the inverter input pin and the flip-flop clock pin differ by less than 1 % at slow. At typical and fast, in either wire set, RSTB differs by 3.0 to 3.2 %, EN by 2.3 to 3.2 %, the bank pins by up to 1.3 % and S by less than 0.2 %.

## 4 Result

With a capacitance for each edge every kind passes its check at slow with doubled and with single wires. The S replacement misses the kit inverter by less than 0.01 ps and 0.2 %. The closest kinds are unchanged by the fix: C3 at 14.3 % in edge and C4 (kit inverter) at 0.44 ps in delay, at slow in both wire sets. The runs were made on commit 91797f5, and the figures of every corner and wire set are in Output pin replacements on every kind of load, section 5.
