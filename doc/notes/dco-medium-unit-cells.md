# Medium bank of unit cells, not taken

The medium bank's carries follow the on-resistance and wire of each bit as well as its capacitor (Review of the self-calibrating loop, finding M10), and the ramp rows miss at slow and fast (doc/notes/model-ramp-medium-carry.md). A bank of 255 identical unit cells was built and run as the third design attempt on those rows. It made every carry exact, but its open switches loaded the ring so much that the DCO could no longer put 5 GHz inside the medium search window at slow, so it was not taken. The cell is kept on branch `medium` for the next attempt.

## 1 Design tried

Bit k was 2^k copies of one unit: a pair of 0.408 fF capacitors from P and N to their inner nodes, a one-fin pMOS switch between the inner nodes and a 2000 kΩ bias resistor from each inner node to VMID. Literal copies would have added about 740 transistors to the whole deck, so bit k was written as the unit scaled by exactly 2^k: capacitors and resistors with m = 2^k, the switch with 2^k fins, and 2^k wires on each inner net. A probe showed a pMOS of four fins, one of one fin with m = 4 and four one-fin devices on separate nodes passing the same charge. The wire-load tool counted a device with m = K as K devices, each with its own wire.

## 2 Carries

The dco bench measured the step at every medium code over 64 codes from the 5 GHz lock code, and divided each carry by the unit steps on either side. The table gives the worst carry of each run (`signoff sim signoff/blare.toml dco --corner X -j 1`, schematic netlists, single wires unless stated, before the fine cell of doc/notes/dco-fine-step-wire.md).

| Run | Coarse | Lock code | Worst carry | r |
|---|---|---|---|---|
| typical, −40 °C | 25 | 136 | 1.002 | 22.34 |
| typical, 125 °C | 28 | 127 | 1.002 | 22.16 |
| slow, −40 °C | 31 | 169 | 1.001 | 21.89 |
| slow, 125 °C | 31 | 207 | 0.998 | 21.93 |
| fast, −40 °C | 12 | 132 | 0.987 | 22.67 |
| fast, 125 °C | 16 | 136 | 0.991 | 22.43 |
| typical, −40 °C, doubled wires | 27 | 135 | 0.999 | 26.17 |
| typical, 125 °C, doubled wires | 30 | 124 | 0.999 | 26.03 |

The binary bank's carries were 0.82 to 1.30 mean steps at slow. The model bench on the unit bank (`signoff sim signoff/blare.toml model --corner X --at vdd=0.665`) gave a peak ramp error of 8.01 ps at fast and 8.48 ps at typical, against 28.98 and 18.72 ps on the binary bank in the CI run of 6183e77, with no loss-of-lock flag and no slip. Its lock time at typical rose to 5.046 µs, past the 5 µs limit, because the coarse search climbs one code at a time and the cold starts ended at coarse 25 and 30 instead of 19 and 24.

## 3 Why it was not taken

Each open unit leaves its capacitors in series with the 0.15 fF wire and the junction of its own inner net, about 0.13 fF a side, so the 255 open units load each ring node with about 34 fF against about 6 fF for the binary bank, whose large bits carry one wire each. The highest frequency fell from 34.3 to 12.3 GHz at typical, −40 °C and from 23.8 to 7.3 GHz at slow, 125 °C. At slow 5 GHz then lay at coarse 31, the top code, with medium 169 at −40 °C and 207 at 125 °C, outside the 96 to 159 that the medium search reaches, and the model run at slow 0.665 V stopped because its loop did not lock. With the fine cell of doc/notes/dco-fine-step-wire.md added, the dco bench at slow put the lock code at medium 195 and 238 (coarse 31). A coarse bank at 0.75 of its capacitance, run the same way, left them at 195 and 239 and fmax at 7.24 and 6.44 GHz, because with every coarse switch open the medium bank's load, not the coarse bank's, sets the top of the range. Scaled from the typical run, fmax at slow with doubled wires would lie near 5.2 GHz, below the 5.625 GHz of dco_fmax. A unit of 0.25 fF brought slow, 125 °C back to coarse 30 and medium 136 but halved r to 11.8.

Trimming a binary bank cannot replace the unit cells. A probe of charge per bit on a driven P and N pair (a deck run outside the repository and not committed; 20 ps edges, one wire per inner net, switch fins in proportion to the capacitors, capacitors trimmed to binary weights at typical) held every bit within 0.3 % of binary at typical, but the carry at 127 to 128 came out 1.10 mean steps at slow and 0.80 at fast, since an error e_k in bit k's weight enters that carry as 2^k·e_k and the junction's share of each bit moves with the corner.

## 4 Next

A unit cell whose open state loads the ring less for the same step is needed, or a ring that reaches 5 GHz at slow with the medium bank's load. The measurement parts of the attempt were kept: the dco bench prints the medium step at every code the ramp uses and the worst carry, and the model sets each medium bit from the circuit's carry into it nearest the lock code.
