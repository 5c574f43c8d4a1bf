# Operating point of the TSPC blocks

The first divider decks failed at the operating point with the clock input low, at the fast corner and at typical, with NaN on the internal clock and the prescaler nodes. With the clock low the TSPC output stages and the stacks between series devices float, and only leakage sets their voltage. Every clock path deck now sets `.options rshunt=1e10`, which ties each node to ground through 10 Gohm. That leaks 70 pA at full supply, so a dynamic node of 0.3 fF droops by about 0.2 mV in a nanosecond. Any deck that contains the divider or retime, the whole loop included, needs the same option.
