# Output pin replacements on every kind of load

## 1 Loads

The logic drives 82 output pins of the analog top, each through one kit INVx1_ASAP7_75t_R in the real deck. Their loads differ by a factor of about 60, so the lock deck replaces each kind of pin by its own fit. The table lists the gates behind each kind and the load measured at typical (charge over a full swing from a 20 ps ramp, 0.15 fF of pin wire included).

| Kind | Pins | Gates driven | Load |
|---|---|---|---|
| F | F0 to F63 | one 1-fin pMOS switch of dco_fine | 0.20 fF |
| C0 to C4 | one each | the bit's pMOS switch in each of the three dco_coarse banks, 8 to 127 fins a bank | 0.93 to 12.5 fF |
| M0 to M7 | one each | the bit's pMOS switch in each of the three dco_medium banks, 1 to 62 fins a bank | 0.25 to 6.2 fF |
| EN | EN | dco_stage_enable, 96-fin footer, 2-fin pull-up and its 4-fin inverter | 5.1 fF |
| S | S0 to S2 | one 4-fin nMOS of the swallow select in div_counter | 0.21 fF |
| RSTB | RSTB | div_start (three gates) and the hold input of tdc_reset | 0.51 fF |

## 2 Failure with one replacement

Until now every output pin used the replacement fitted on the fine switch gate, and only that gate was checked. Checked on each kind at typical, the shared replacement missed the kit inverter on C0 to C4, M4 to M7 and EN: up to 40 ps in 50 % delay and 49 % in edge on C4, where the kit inverter needs 63 ps for its 20 to 80 % rise. M3 missed the edge by 22 %. F, M0 to M2, S and RSTB stayed within 2 ps and 20 %, RSTB only just (19.7 %).

## 3 Fix

`benches/lock/pin_loads.py` now measures the kit inverter on the real load of every kind (deck pin_kinds.sp, the blocks of the analog top with their other inputs at held levels and the ring nodes grounded) and fits each kind its own digital delay and bridge ramp behind the same hold resistance. The ring nodes can be grounded because the banks reach them through capacitors only. The divider counter is held (HOLD high, RUN low), because with its state left free a stored node shared charge with S and the two swings differed by 13 %. The lock, settle and inlock decks take the kind from the pin name through `pin_cell_lines`, and the fine pins keep their models.

A linear ramp through the resistance does not follow a heavy bank gate, which is not a linear capacitance. The analytic fit missed C4 by 24 % in edge and C3 by 3.4 ps in delay. The replacements are therefore run once (pin_kind_fit.sp), the fit is aimed past the measured lateness and edge ratio of each kind, and a second run (pin_kind_check.sp) is the check. Where the inverter's edge needs a ramp longer than its delay allows, the ramp is shortened until the 1 ps minimum gate delay restores the 50 % delay, and the edge comes out faster than the cell's. C4 rising is such a case at every corner.

## 4 Results

The table gives the largest 50 % delay difference and the largest relative 20 to 80 % edge difference of each kind, over both edges, from pin_loads.py run on the schematic cells at each corner (tt 0.70 V 25 °C, ss 0.665 V 125 °C, ff 0.735 V -40 °C). The limits are those of the fine switch check, 2 ps and 20 %.

| Kind | Typical | Slow | Fast |
|---|---|---|---|
| F | 0.02 ps, 3.2 % | 0.02 ps, 1.3 % | 0.02 ps, 4.4 % |
| C0 to C2 | 0.26 ps, 4.3 % | 0.16 ps, 2.4 % | 0.33 ps, 7.4 % |
| C3 | 0.47 ps, 2.0 % | 0.29 ps, 14.3 % | 0.66 ps, 8.1 % |
| C4 | 0.44 ps, 18.4 % | 0.04 ps, 25.7 % | 0.67 ps, 12.0 % |
| M0 to M6 | 0.26 ps, 4.4 % | 0.15 ps, 2.4 % | 0.32 ps, 7.1 % |
| M7 | 0.48 ps, 3.4 % | 0.28 ps, 13.5 % | 0.64 ps, 8.2 % |
| EN | 0.16 ps, 0.6 % | 0.15 ps, 12.5 % | 0.21 ps, 10.2 % |
| S | 0.00 ps, 0.0 % | 0.00 ps, 0.1 % | 0.01 ps, 0.7 % |
| RSTB | 0.00 ps, 0.1 % | 0.00 ps, 0.0 % | 0.01 ps, 0.7 % |

Every kind passes at typical and fast. At slow C4 misses the edge: the kit inverter rises in 101 ps, the replacement in 75 ps, with the 50 % delay matched. pin_loads.py therefore fails at slow, and with it the lock, settle and inlock benches there, which run it first. A ramp through the hold resistance has one free length once the delay is fixed, so this needs another form of replacement for C4 (for example the kit inverter kept on that one pin), which has not been built or run.

The four decks of pin_loads.py took 25.7 CPU-s at typical, 28.3 at fast, and 7.7 CPU-s before the kinds were added, on this machine. The lock bench was not rerun with the new replacements.

## 5 Tests

tests/test_pin_loads.py reads a recorded case, the edge windows of pin_kinds.sp and pin_kind_check.sp at typical (tests/cases/pin_kinds_typical_real.csv.gz and _kept.csv.gz, written by `pin_loads.py --record`), because the decks need the kit cells that signoff supplies. It checks the loads and delays of that run, the check figures of every kind, and that a replacement shifted by 3 ps or with its edge doubled fails.
