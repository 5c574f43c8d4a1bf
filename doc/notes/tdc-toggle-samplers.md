# Toggle samplers in place of the cleared latches

## 1 Failure

Each sampler was a ratioed set and clear latch, set by its own line node and cleared when the pulse reached the node two stages on. A runt on s(k+1) too weak to set sampler k+1 still pulled m(k+2) low enough to clear sampler k, so the word came out empty with DONE high. The decoder read that word as saturated, ±48 LSB for an error of 7 to 29 LSB. With doubled wires it happened at typical (−36.79 ps) and at fast (−11.42 and −47.20 ps), and in the mismatch draw of seed 1203.

## 2 Design

The line is renumbered so that stage 0 is the coupling stage that takes the offset pulse and stage 8 the other coupling stage. RST clears a latched ring from both, as before. No sampler is cleared by a neighbour. Each stage carries the same sampler cell and a TSPC toggle flop, so flop k holds the parity of the passes of stage k.

The sampler (tdc_sampler) is a one-shot. Its dynamic node SENSE is pulled low by the line node through two 3-fin nMOS in series, the lower one gated by ARM, against a 1-fin keeper. Once SENSE falls, CK rises and turns the keeper off, so SENSE regenerates and fires near the line's own threshold. CK then discharges ARM through one fin and C1, ARM low restores SENSE, and CK falls again. ARM is pulled high again only when the line node is low and CK is low, so a long pulse fires the sampler exactly once a pass. C1 sets the clock width at fast, where the flop needs 14 to 19 ps. With 0.25 fF on ARM the clock was 14.5 ps at fast, and with the 0.5 fF of the cell it is 16 to 18 ps with single wires and 19 to 21 ps with doubled wires (section 4). The same cell holds a 1-fin inverter of the line node, whose output on stage 4 is DONE. It is on every stage so that every line node carries the same load.

The flop (tdc_count) is the TSPC toggle flop of the lap counter with a keeper on QB. The keeper is gated from D1, the flop's own inverted copy of QB, and not from Q, because Q drives the logic pin and lags QB by more than the clock width on flops 0 and 8, whose QB also clocks a lap counter. A keeper driven from Q pulled QB back when the clock fell, so flops 0 and 8 did not toggle in the first deck that ran the whole TDC. The pull-up half of the keeper is off while the clock is high, so it never fights the evaluation, and the reset device has two fins so it wins against the keeper. The reset acts while the clock is low, as the line is cleared by RST.

Two ripple counters of the same flop run from QB of flops 0 and 8. Each resets with the flops to ones, so {LAPA2, LAPA1, Q0} reads 7 after reset and 0 after the first pass, and the same holds for counter B with Q8.

A stage now has 30 devices: 4 in the line stage, 11 in the sampler and 15 in the flop.

## 3 Offset trim

Six identical units (tdc_trim) load TRIM, the second node of the offset delay in tdc_pulse. That node falls through a 6-fin nMOS, as the line's fast fall does, and the step of the line is the difference of its slow and fast falls, so a load there scales with the step. Each unit is an inverter and a 2-fin pMOS switch to 0.18 fF. The pMOS is on over the whole fall of TRIM, and the capacitor and the unit's wire scale with cap_scale as the line's capacitors do. A pMOS varactor of four fins on the same node was tried first. Its step in ps stayed nearly constant over the corners (0.25, 0.27 and 0.24 ps at typical, slow and fast), so in LSB it ran from 0.08 to 0.15.

## 4 Runs

All figures below come from schematic netlists with the offset trim at three of six units, the setting that the tdc and tdc_mismatch benches drive (T0 to T2 high).

A probe deck of 22 line stages, each with its sampler and flop and the wire of the assembly on every net, took a single pulse of swept width. The table gives the clock width of the samplers that fired. In 0.2 to 0.25 ps steps of the pulse width at each corner the fired flops were always one unbroken run from stage 0, no flop output was left between 15 % and 85 % of VDD, and a runt that did not fire its sampler left no flop half toggled.

| Corner  | Single wires  | Doubled wires |
|---------|---------------|---------------|
| typical | 23.0–25.5 ps  | –             |
| slow    | 21.0–35.5 ps  | –             |
| fast    | 16.0–18.0 ps  | 19.0–21.0 ps  |

The whole TDC then ran in the deck of the tdc bench (refbuf, tdc_reset, the retime stand-in and the logic loads), with conversions at the reference period and each capture classed by the logic's decoder. The scans step the error in 0.2 ps and are read at the TDC pins. Every conversion was valid, no code ran back, and the reset left every output at rest.

| Wires  | Corner  | Errors (ps)           | Conversions | Raw codes        |
|--------|---------|-----------------------|-------------|------------------|
| double | typical | −62.60 to −12.57      | 107         | 13–17, 28–33     |
| double | slow    | −36.80 to −17.94      | 130         | 13–18            |
| double | fast    | −48.34 to −11.73      | 65          | 15–18, 31–35     |
| single | typical | 11.7 to 20.7, 50.7 to 59.7 | 92     | 14–18, 30–34     |
| single | fast    | 5.8 to 11.8           | 31          | 12–16            |

The errors that failed before read right. With doubled wires, eleven conversions from −37.83 to −35.84 ps at typical all read raw 23, and eleven from −12.49 to −10.46 ps at fast read raw 15 down to −11.31 ps and raw 14 from −11.11 ps. The scan at fast covers −47.20 ps. With doubled wires at fast −1.50 ns read saturated with sign 0, and with single wires at typical ±150 ps and +1.5 ns read saturated with DONE low and the sign of the error, as did every conversion past full scale on the bench below.

`signoff sim signoff/blare.toml tdc --corner typical` with single wires printed the following. Row tdc_step is met, and row tdc_dnl_nominal, a stretch row, is missed because code 0 is 3.17 LSB wide at three trim units.

| Figure             | typical, single wires |
|--------------------|-----------------------|
| step_ps            | 2.478                 |
| dnl_lsb            | 2.166                 |
| inl_lsb            | 1.293                 |
| offset_code        | 10                    |
| zero_code_lsb      | 3.166                 |
| offset_pulse_lsb   | 10.085                |
| range_lsb          | 35.76                 |
| invalid_conversions| 0                     |
| backward_codes     | 0                     |
| saturation_ok      | 1                     |
| trim_unit_lsb      | 0.226                 |
| cpu_s              | 2013                  |

`signoff sim signoff/blare.toml tdc_mismatch --corner typical` (three draws, seeds 1201 to 1203) read every conversion valid but missed row tdc_dnl_mismatch. The worst DNL is code 0 of seed 1201, as the table shows. The run took 2621 CPU-seconds.

| Seed | step_ps | dnl_lsb | zero_code_lsb | offset_code | offset_pulse_lsb | invalid |
|------|---------|---------|---------------|-------------|------------------|---------|
| 1201 | 2.591   | 2.396   | 3.396         | 10          | 10.061           | 0       |
| 1202 | 2.333   | 0.879   | 0.633         | 10          | 10.336           | 0       |
| 1203 | 2.413   | 0.827   | 1.827         | 9           | 9.290            | 0       |

The trim unit on the bench is the move of the code edge above raw 12 between two and four units, each edge bisected to 0.03 LSB. In the probe deck the unit was the change of the offset pulse over six units against the shrink a stage of the line, with single wires.

| Corner, temperature | Unit (ps) | Unit (LSB) |
|---------------------|-----------|------------|
| typical, −40 °C     | 0.589     | 0.263      |
| typical, 25 °C      | 0.630     | 0.262      |
| typical, 125 °C     | 0.673     | 0.255      |
| slow, 125 °C        | 0.947     | 0.262      |
| fast, −40 °C        | 0.431     | 0.261      |

## 5 Open items

Code 0 at a fixed trim setting is still an accident of the offset fraction, because the tip of the pulse-width V is rounded. Probe decks at typical with single wires put the edge of code 0 near ±3.9 ps with three units, between 1.2 and 1.8 ps with four, within 0.3 ps of zero with five, and past the tip with six, so one unit moves code 0 by about 1 LSB. Near the edge at four units one conversion at 1.47 ps read raw 11 between two that read raw 10, which is the rounded tip of section 5 of "Offset delay built as a copy of the line" and not a fault of the samplers. The trim, set by the logic, is what holds code 0 near one LSB.

Row tdc_dnl_mismatch, met before at 0.998 LSB, is now missed at 2.40 LSB, and it is the same accident. The draws move the offset pulse by 0.54 LSB sigma, so at a fixed trim code 0 of each draw falls anywhere from about 0.6 to 3.4 LSB. The bench drives the mid setting, as the logic's trim starts there, so the row passes or fails with the offset fraction of the draws and not with the samplers.

The bench took 2013 CPU-seconds at typical, over its budget of 1800, on a machine shared with other runs. The trim bisection takes about 250 of them.
