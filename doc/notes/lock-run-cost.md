# Whole-loop run cost

The lock deck holds the analog top (541 transistors), one kit INVx1_ASAP7_75t_R on each of the 109 bits between the co-simulated logic and the analog blocks (218 transistors), and the serializer load of eight kit DFFHQNx1_ASAP7_75t_R cells on OUTP and OUTN (192 transistors). The kit's netlists of these two cells carry their own parasitic networks, 54 resistors and capacitors for each inverter and 786 for each flip-flop, so the kit cells and their nets bring about 7,950 of the deck's 9,682 equations. The run time follows the number of devices and nodes that every Newton iteration loads, not the activity of a block. Replacing the pin cells and the flip-flops in the lock deck by their measured loads and drives cuts an 8 ns run to about a third.

## 1 Run

Every figure here comes from schematics at the typical corner (tt, 0.70 V, 25 °C). The deck is the open-loop start that benches/lock/run.py (`write_deck`) wrote before the TDC reset change, taken from a snapshot of build/netlist/single and of the logic. Its presets are loop_enable 0 and the codes that `benches/dco/run.py --find 5e9` found at typical (coarse 21, medium 131, fine 40). Each run covers 8 ns from the supply ramp with trapezoidal integration, KLU and a 3 ps maximum step. CPU seconds are the user and system time of the ngspice process from the kernel's resource usage. Newton iterations and time points are those that ngspice's rusage prints.

The machine is shared with other simulations, and one deck took up to 2.4 times its lowest CPU time from run to run. Each deck was therefore run five to seven times, at most three at a time, and the table gives the median with the lowest and highest run beside it. The iteration and point counts were the same in every repeat. A 4 ps maximum step was not rerun.

## 2 Loads and drives of the kit cells

`benches/lock/pin_loads.py` measures, at the corner that the SIGNOFF variables name, the figures with which the lock deck replaces the kit cells. The real cells stay in its two decks, which cost 16 CPU-s. The table gives its figures at typical.

| Figure | Value | How it is measured |
|---|---|---|
| inv_input_cap_ff | 0.615 fF | INVx1 A pin, charge over a full swing from a 20 ps edge, output on 0.15 fF of wire |
| inv_input_delay_rise_ps, _fall_ps | 7.00, 6.32 ps | the same inverter, 50 % to 50 %, named by its output edge |
| fine_gate_load_ff | 0.197 fF | one dco_fine switch gate plus 0.15 fF of wire, charge over swing |
| inv_hold_low_ohm, _high_ohm | 1,979, 2,711 Ω | INVx1 output held low or high, ±1 µA pushed in and pulled out |
| pin_source_res_ohm | 2,345 Ω | mean of the two hold resistances |
| inv_output_delay_rise_ps, _fall_ps | 7.42, 6.53 ps | INVx1 into the fine switch gate, from a 20 ps input edge |
| inv_output_edge_rise_ps, _fall_ps | 4.52, 3.92 ps | the same, 20 to 80 % |
| pin_bridge_rise_ps, _fall_ps | 7.53, 6.51 ps | bridge ramp that gives the same 20 to 80 % edge through 2,345 Ω into 0.197 fF |
| pin_gate_delay_rise_ps, _fall_ps | 13.19, 12.81 ps | digital delay that restores the 50 % delay from the logic's event |
| flop_clock_cap_ff | 0.470 fF | DFFHQNx1 CLK pin at 5 GHz with 15 ps edges, D low, QN on 1 fF, charge over swing in three cycles |

The second deck checks each replacement against the kit cell. Four more decks fit and check the output pins on every kind of load, as described in the note on output pin replacements, and bring the command to about 26 CPU-s at typical. The output pin through its replacement differs from the kit inverter by 0.02 ps in delay and 2.5 % in edge. A kit inverter that drives the input capacitance crosses 50 % up to 0.84 ps later than into the real A pin, with an edge up to 7.3 % slower. The output buffer into 1.88 fF crosses up to 0.48 ps later than into four real flip-flops, with an edge up to 6.1 % slower (9.58 against 9.09 ps rising). Both capacitances are therefore slightly pessimistic. The command fails when a deck fails, a figure is missing or a check exceeds 2 ps or 20 %.

The resistance is the inverter's hold resistance, not one fitted to the edge. A resistance that alone gives the inverter's edge into the fine switch gate (15.3 kΩ behind a 2 ps bridge ramp) holds the bank gates so weakly that the ring couples into them, and it raised the DCO by 8.6 MHz (about 12 fine codes) against the kit inverters. With 2,345 Ω the whole deck runs 1.1 MHz below the kit inverters (4.8392 against 4.8403 GHz), and the bridge ramp and the digital delay carry the edge and the delay. The first FB edge still comes one DCO period later than with the kit inverters, because the start of the divider against the DCO edges moves. The open-loop starts of the lock bench place REF from the deck that they run, so this does not enter the phase step.

## 3 Replacement lines

The lines below replace the kit cells in the lock deck at typical. The lock bench must take the values from `pin_loads.py` at its own corner (`pin_cell_lines` and `serializer_lines` write them). Every input pin (REFB, SIGN, Q0 to Q15, LAP0 to LAP2, DONE, PH0 to PH4) gets a capacitor and a digital inverter:

```
CPIN_SIGN SIGN 0 0.6154f
AIN_SIGN d_SIGN d_SIGN_N pin_in
```

The input bridge then reads the pins themselves, and RESET_N as before:

```
ASENSE
+ [REFB SIGN Q0 ... PH4 RESET_N]
+ [d_REFB d_SIGN d_Q0 ... d_PH4 d_RESET_N]
+ to_digital
```

Every output pin (EN, C0 to C3, M0 to M6, F0 to F63, S0 to S2, RSTB) gets a digital inverter, one bit of a pin bridge and a resistor. The fine pins use the models below, and every other kind of pin has its own pair (pin_out_c3 and to_pin_c3, for example) fitted to its load as described in the note on output pin replacements. C4 and M7 keep the kit inverter, driven through a bridge:

```
AOUT_F0 d_F0_N d_F0 pin_out
RPIN_F0 F0_D F0 2345
APIN
+ [d_EN d_C0 ... d_RSTB]
+ [EN_D C0_D ... RSTB_D]
+ to_pin
.model pin_in d_inverter rise_delay=7.000p fall_delay=6.323p input_load=1f
.model pin_out d_inverter rise_delay=13.195p fall_delay=12.812p input_load=1f
.model to_pin dac_bridge out_low=0 out_high=0.7 out_undef=0.7
+ t_rise=7.530p t_fall=6.511p input_load=1f
```

ALOGIC is unchanged, ADRIVE keeps only the observed outputs (LOCK, LOL, CODE, FINE), and the wires on the NAME_N nets go with those nets. The wire on each pin stays. The eight flip-flops and their QN loads become two capacitors, beside the 5 fF and the wire that stay on each output:

```
CFLOP_P OUTP 0 1.8793f
CFLOP_N OUTN 0 1.8793f
```

## 4 Cost by part

The table gives the cost of an 8 ns run of each variant of the deck. The rows below "both replaced" keep both replacements and remove or idle one block. Devices are transistors. An idle row keeps its transistors.

| Part | Devices | CPU-s for 8 ns, median (range) | CPU-s per ns | Newton iterations per point | Equations |
|---|---|---|---|---|---|
| Deck as it stands | 951 | 115 (101 to 135) | 14.4 | 3.87 | 9,682 |
| Flip-flops as 1.88 fF | 759 | 65 (56 to 91) | 8.1 | 3.83 | 6,122 |
| Pin cells as bridge, resistor and capacitor | 733 | 69 (56 to 91) | 8.6 | 3.81 | 5,295 |
| Both replaced | 541 | 38 (30 to 59) | 4.7 | 3.76 | 1,735 |
| Both, TDC idle (its REF and FB held low) | 541 | 38 (26 to 56) | 4.7 | 3.72 | 1,735 |
| Both, REF_IN held low (refbuf, tdc_reset, TDC and logic clock idle) | 541 | 38 (24 to 57) | 4.8 | 3.69 | 1,735 |
| Both, outbuf removed | 521 | 31 (24 to 56) | 3.8 | 3.75 | 1,689 |
| Both, divider and retime removed | 420 | 29 (20 to 42) | 3.7 | 3.60 | 1,426 |
| Both, TDC and tdc_reset removed | 284 | 17 (16 to 28) | 2.1 | 3.68 | 1,129 |
| Both, DCO and ckload alone | 137 | 8.2 (6.7 to 13) | 1.0 | 3.37 | 761 |

Every run took 2,700 to 2,723 time points, so the 3 ps maximum step sets the points and the cost is the iteration count times the cost of one iteration. Idling a block saves nothing measurable, because every device is evaluated at every iteration whether it switches or not. The remaining cost of the replaced deck therefore splits about as its transistors do: the TDC and tdc_reset about half (257), the DCO and ckload a quarter (137), the divider and retime a fifth (121), and the outbuf and refbuf the rest (26). The removal rows agree for the TDC, the divider and the DCO. The outbuf row saves more than its 20 transistors can, which is within the spread of the runs. A kit transistor with its parasitic network costs about 18 µs an iteration, against about 7 µs for a transistor of the project's cells.

The review of the first loop measured 193, 133, 133 and 85 CPU-s for the first four rows. These runs are 40 to 55 % lower. Either replacement alone removed 31 % of the cost there and 40 to 44 % here, and both together 56 % there and 67 % here.

## 5 Lock bench length

A lock run of 58 reference cycles is 186 ns. At the median rate of the replaced deck it takes 15 CPU-minutes, and 23 at the highest rate seen, so it fits the 35 CPU-minutes of the lock run with both replacements. The open-loop starts of the bench (9.6 ns each, one to four) add 1 to 5 CPU-minutes at the same rates. With one replacement only, the same run takes 25 to 27 CPU-minutes at the median and 35 at the highest rate, and as it stands 45 at the median and 52 at the highest, so the lock bench must use both. These rates are from open-loop runs with trapezoidal integration.

The lock bench as it runs in CI (gear integration, 3 ps maximum step, both replacements) was timed in the CI run of commit 6ad6845 at typical. Its closed-loop run covers 198.7 ns, 57 reference cycles after the start, and ngspice reported 1,100 s of analysis: 67,531 accepted and 1,219 rejected time points, 260,501 Newton iterations (3.9 a point) on 1,998 equations, which is 5.5 CPU-s a nanosecond. Each open-loop start of 20.8 ns took about 154 s (7.4 CPU-s a nanosecond, the start-up transient included). The whole bench, with the DCO and TDC characterisation, the pin loads and two starts, printed cpu_s = 1607, within the 35 CPU-minutes set above.
