# Output pin replacements on every kind of load

## 1 Loads

The logic drives 82 output pins of the analog top, each through one kit INVx1_ASAP7_75t_R in the real deck. Their loads differ by a factor of about 60, so the lock deck replaces each kind of pin by its own fit, or keeps the kit inverter where no fit holds. The table lists the gates behind each kind and the load measured at typical (the mean of the rising and the falling charge over a full swing from a 20 ps ramp, 0.15 fF of pin wire included).

| Kind | Pins | Gates driven | Load |
|---|---|---|---|
| F | F0 to F63 | the 8-fin pMOS switch of one dco_fine unit | 0.53 fF |
| C0 to C4 | one each | the bit's pMOS switch in each of the three dco_coarse banks, 8 to 127 fins a bank | 0.93 to 12.5 fF |
| M0 to M7 | one each | the bit's pMOS switch in each of the three dco_medium banks, 1 to 62 fins a bank | 0.25 to 6.2 fF |
| EN | EN | dco_stage_enable, 96-fin footer, 2-fin pull-up and its 4-fin inverter | 5.1 fF |
| S | S0 to S2 | one 4-fin nMOS of the swallow select in div_counter | 0.21 fF |
| RSTB | RSTB | div_start (three gates) and the hold input of tdc_reset | 0.51 fF |

## 2 Failure with one replacement

Until now every output pin used the replacement fitted on the fine switch gate, and only that gate was checked. Checked on each kind at typical, the shared replacement missed the kit inverter on C0 to C4, M4 to M7 and EN: up to 40 ps in 50 % delay and 49 % in edge on C4, where the kit inverter needs 63 ps for its 20 to 80 % rise. M3 missed the edge by 22 %. F, M0 to M2, S and RSTB stayed within 2 ps and 20 %, RSTB only just (19.7 %).

## 3 Fitted replacements

`benches/lock/pin_loads.py` measures the kit inverter on the real load of every kind (deck pin_kinds.sp, the blocks of the analog top with their other inputs at held levels and the ring nodes grounded) and fits each kind its own digital delay and bridge ramp behind the same hold resistance. The ring nodes can be grounded because the banks reach them through capacitors only. The divider counter is held (HOLD high, RUN low), because with its state left free a stored node shared charge with S and the two swings differed by 13 %. Each edge is fitted on the capacitance that it charges, so a load that takes more charge on one edge than on the other is modelled and not refused (Pin loads with a charge for each edge). The lock, settle and inlock decks take the kind from the pin name through `pin_cell_lines`, and the fine pins keep their models. An output pin without a kind stops `pin_cell_lines`. A new kind is added to PIN_KINDS with the instance lines of its real load, and a numbered bus of pins (F0 to F63, S0 to S2) is also listed in BUSES with its width, after which the measurement, the fit and the check cover it at every corner.

A linear ramp through the resistance does not follow a heavy bank gate, which is not a linear capacitance. The analytic fit missed C4 by 24 % in edge and C3 by 3.4 ps in delay. The replacements are therefore run once (pin_kind_fit.sp), the fit is aimed past the measured lateness and edge ratio of each kind, and a second run (pin_kind_check.sp) is the check. Where the inverter's edge needs a ramp longer than its delay allows, the ramp is shortened until the 1 ps minimum gate delay restores the 50 % delay, and the edge comes out faster than the cell's.

## 4 Kit inverter on C4 and M7

The fit has one free length once the delay is fixed, and at slow it could not reach C4. There the kit inverter rose in 101 ps and the fitted replacement in 75 ps with the 50 % delay matched, a 25.7 % miss that failed pin_loads.py and with it the lock, settle and inlock benches, which run it first. C4 and M7 therefore keep the kit inverter in every deck that calls `pin_cell_lines`. M7 is included because the medium banks are being rebuilt from unit cells with 2^k fins on bit k, and its load then matches C4 (section 6).

The logic's complemented output d_NAME_N drives the inverter's input NAME_A through a bridge with the 20 ps edge of the measurement deck, with 0.15 fF of wire on NAME_A. The inverters take their supply from their own source (VDD_PIN), because no supply of the lock deck feeds the logic. The check deck runs the same lines, so its C4 and M7 figures show only the difference between two runs of one circuit, each on its own time steps.

A pin that the lock bench holds until the logic starts is held at the inverter's input, by a 1 ps AND or OR gate with the release signal, so a held kit pin switches 1 ps later than the kit inverter once released. `pin_start_lines` writes the initial levels of the held pins, the opposite level on NAME_A for a kit pin. A probe deck at slow (the lines of `pin_cell_lines` and `pin_start_lines` on 5 fF loads, not part of any bench) held C4 high and M7 low and released them at 1.2 ns. Both held their levels within 36 mV and switched after the release. The 36 mV is a dip in the first 45 ps, while the inner nodes of the cell's parasitic network charge from the zero start of `uic`.

## 5 Results

The table gives the largest 50 % delay difference and the largest relative 20 to 80 % edge difference of each kind, over both edges, from pin_loads.py run alone on commit 91797f5 on the schematic cells at each corner (tt 0.70 V 25 °C, ss 0.665 V 125 °C, ff 0.735 V -40 °C). At slow with doubled wires the run used the header and cell netlist that signoff wrote for the lock bench, and the other five runs used the same lines written by hand. The limits are those of the fine switch check, 2 ps and 20 %.

| Kind | Replacement | Typical | Typical, double | Slow | Slow, double | Fast | Fast, double |
|---|---|---|---|---|---|---|---|
| F | fitted | 0.20 ps, 9.5 % | 0.21 ps, 10.0 % | 0.20 ps, 9.0 % | 0.20 ps, 9.1 % | 0.21 ps, 12.7 % | 0.22 ps, 12.6 % |
| C0 to C2 | fitted | 0.27 ps, 4.4 % | 0.27 ps, 4.6 % | 0.16 ps, 2.4 % | 0.16 ps, 2.4 % | 0.35 ps, 7.9 % | 0.34 ps, 7.4 % |
| C3 | fitted | 0.48 ps, 2.0 % | 0.47 ps, 2.0 % | 0.29 ps, 14.3 % | 0.29 ps, 14.3 % | 0.67 ps, 8.4 % | 0.67 ps, 8.5 % |
| C4 | kit inverter | 0.01 ps, 0.1 % | 0.02 ps, 0.2 % | 0.44 ps, 0.6 % | 0.44 ps, 0.6 % | 0.02 ps, 0.0 % | 0.01 ps, 0.0 % |
| M0 to M6 | fitted | 0.26 ps, 4.5 % | 0.26 ps, 4.3 % | 0.15 ps, 2.4 % | 0.15 ps, 2.4 % | 0.32 ps, 7.6 % | 0.33 ps, 7.8 % |
| M7 | kit inverter | 0.02 ps, 0.0 % | 0.02 ps, 0.0 % | 0.02 ps, 0.0 % | 0.02 ps, 0.0 % | 0.02 ps, 0.1 % | 0.01 ps, 0.1 % |
| EN | fitted | 0.16 ps, 0.4 % | 0.16 ps, 0.4 % | 0.15 ps, 12.5 % | 0.15 ps, 12.4 % | 0.20 ps, 10.2 % | 0.20 ps, 10.3 % |
| S | fitted | 0.00 ps, 0.2 % | 0.00 ps, 0.0 % | 0.00 ps, 0.1 % | 0.00 ps, 0.0 % | 0.00 ps, 0.1 % | 0.01 ps, 0.1 % |
| RSTB | fitted | 0.00 ps, 0.0 % | 0.00 ps, 0.6 % | 0.00 ps, 0.4 % | 0.00 ps, 0.2 % | 0.00 ps, 0.2 % | 0.00 ps, 0.6 % |

Every kind passes at every corner in both wire sets. The closest are C3 and EN at slow, 5.7 and 7.5 points inside the edge limit, and F at fast, 7.3 points inside. The F figures rose from 0.02 ps and 3.2 % at typical when the fine unit took its 8-fin switch (DCO fine step that followed its wire, section 2). The doubled wires move no check figure by more than 1.4 points or 0.06 ps.

## 6 Medium banks with 2^k fins

The fit measures the cells of the netlist at run time, so the rebuilt medium banks need no change in pin_loads.py. They were emulated by a copy of dco_medium with nfin = 2^k on bit k, each bit's capacitors scaled by the same ratio of fins and its resistors by the inverse, included in place of the real cell. The emulation only stands in for the rebuilt cell and was not committed. The M7 load rose from 6.2 to 12.6 fF at typical, and the kit inverter's rise on it to 64 ps at typical and 102 ps at slow, as on C4. With M7 fitted, the emulated banks failed at slow (M7 by 0.07 ps and 26 %, like C4). With M7 on the kit inverter every kind passed at every corner. M6 (64 fins) took the figures of C3 (0.29 ps and 14.3 % at slow) and M0 to M5 those of C0 to C2 and below (at most 0.33 ps and 7.4 %, at fast).

## 7 Cost

The two kit inverters add four transistors, each with the parasitic network of the kit's netlist, to every deck that calls `pin_cell_lines`, in place of two digital gates, two bridge bits and two resistors. Every device of the lock deck is evaluated at every Newton iteration whether it switches or not (Whole-loop run cost, section 4), and a kit transistor with its network costs about 18 µs an iteration there. Four of them are about 72 µs against the 4.2 ms an iteration of the lock bench's closed-loop run in CI, so about 1.7 % of its 1,100 CPU-s, or 19 CPU-s. This is an estimate from those figures. The lock, settle and inlock benches were not run with the kit inverters.

The five decks of pin_loads.py took 34 to 42 CPU-s a corner in the runs of section 5 and 37 to 39 CPU-s with the emulated medium banks, on a machine shared with other simulations. Before the change the same command took 25.7 CPU-s at typical on a less loaded machine. The check deck ran 4.2 s of transient analysis at slow before the change and 4.3 s with six kit inverters (C0 to C4 and EN) in a trial at nearly the same time, so the kit inverters cost nothing measurable there.

## 8 Tests

tests/test_pin_loads.py reads a recorded case, the edge windows of pin_kinds.sp and pin_kind_check.sp at typical (tests/cases/pin_kinds_typical_real.csv.gz and _kept.csv.gz, written by `pin_loads.py --record` on commit 91797f5 with single wires), because the decks need the kit cells that signoff supplies. It checks the loads of each edge and the delays of that run, the check figures of every kind, and that a replacement shifted by 3 ps (C4, M6 or RSTB) or with its edge doubled (M6) fails. A load current scaled by 1.12 on one edge, in either order, must move that edge's capacitance and fit alone, and a load current negated, flattened, holding a non-finite value or missing must fail. Further tests check the lock deck lines of kit pins, held or free, their initial levels, and that the check deck drives C4 and M7 as the lock deck does.
