# Rounded offset pulse near zero error

The offset pulse should grow as |e| plus a constant, but with the first pulse generator its width at zero error was 3 ps more than the straight lines through larger errors predicted, and its slope stayed below one for errors up to 5 ps. When both edges arrive together, both pull-downs of the start gate work at once and the start comes earlier, while the series stack of the stop gate turns on more slowly. That widened the zero code to more than two LSB. The start gate now has eight-fin pull-downs driving only a small final NOR, the stop stack has six-fin devices on a node with no added capacitance, the edge latches drive with eight fins, and the offset delay sits after the stop node. The remaining rounding is about 1 ps, and the offset is set so that the zero code is about one LSB wide at typical.
