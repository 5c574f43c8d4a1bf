# Feedback edges near the reset

The logic registers a conversion on the rise of CKR, 1.6 ns after REF, and RST follows. An FB edge before the capture belongs to that conversion as a late edge. An FB edge after it belongs to the next conversion as an early edge, even when it arrives before or during RST. FB is two DCO cycles wide (400 ps at 5 GHz), so near ±1.5 ns of error FB is high across RST.

A plain edge latch that is reset by RST gets both cases wrong at some corner. After RST it is set whenever FB is still high, so it takes a late edge (FB from 1.5 to 1.9 ns) for an early one if RST ends before FB falls. It loses an early edge (FB from 1.7 to 2.1 ns) if RST ends after FB falls. Both hold only if RST ends 300 to 500 ps after CKR at every corner, and the spread of any delay on this process, about 2.2 from fast to slow, does not allow it. With the first RST of the new tdc_reset, which ended 530 and 760 ps after CKR at typical and slow, a conversion at -1.5 ns lost its FB edge and read saturated positive.

The FB latch is therefore armed. An arming latch (ARM) is set while FB is low and cleared once FB has set B while REF is high, so a late edge disarms it and it stays disarmed until FB falls. The FB input device reaches ground through a series device driven by EN, which is ARM gated by RST, so a stale FB cannot set B after the reset, and an early edge sets it as soon as RST ends. RST now ends 157, 238 and 343 ps after CKR at fast, typical and slow, well before an FB edge 100 ps after CKR falls.

A first version cleared ARM on FB and B alone, without REF. At slow RST starts 111 ps after CKR, so FB at -1.5 ns rose before RST, set B, disarmed the latch and was then reset, and the conversion read saturated positive at slow and slow-cold. Gating the disarm with REF keeps an edge that arrives after REF has fallen. The keeper of ARM is cut by REF as well, so the three series disarm devices need not beat it.

Between about -1.6 ns and the start of RST the sign still depends on where the edge falls, which is the wrap of any bipolar detector at half the reference period. The bench ramps to ±1.5 ns.
