# Medium carry toggled on every cycle

The first filter decided the medium carry on u = I' + Kp c. With Kp = 0.35, Ki = 210/65536 and the integrator at 42 fine codes, codes of +48 and -48 on alternate cycles moved u to 59 and 25. The first RTL then carried up on +48 and down again on -48, 80 medium changes in 80 cycles, each a step of about 15 MHz in the DCO.

The carry is now decided on floor(I'), which moves by only Ki c a cycle, and after a carry the integrator sits r inside the band. The same 80 cycles leave the medium code at 128. The case is alternating_full_scale_does_not_chatter in bench_filter, together with proportional_excursion_does_not_carry.
