# DCO phase noise estimate

The DCO's free-running phase noise is estimated from its impulse sensitivity function (ISF) and from the device noise at bias points across the cycle, after Hajimiri and Lee, "A general theory of phase noise in electrical oscillators" (IEEE Journal of Solid-State Circuits, 1998). ngspice has no periodic noise analysis and its devices are silent in transient, so every figure here is an estimate from simulated sensitivities and device noise, never a simulated jitter. `blare.phase_noise.characterise` does the work, and benches/noise/run.py runs it at the lock point found by the DCO bench's code search. All densities are single-sided, and L(f) is half the single-sided phase density.

## 1 Method

The ring runs with the loads of the DCO tuning bench (four two-fin inverters on CKP, one two-fin inverter and the ckload dummy on CKN), trapezoidal integration and a 1 ps maximum step. Three decks are run.

| Deck | What it holds | What it gives |
|---|---|---|
| pilot | one ring for 2.4 ns from the tuning bench's start condition | period, each node's rising edge against CKP, and the six ring node voltages at 32 phases of the last cycle |
| kicks | three rings from one start: a reference, one kicked by 1 fC and one by 2 fC, 48 kicks two cycles apart, eight phases on each of the six ring nodes | the CKP time shift that each kick leaves, and each node's capacitance from the voltage step of the kicks that land near a rail |
| noise | one DCO with its six ring nodes held by ideal sources at each snapshot's voltages, which opens the ring | the operating point, and .noise of the current into each holding source through a 1 V/A sense, with every device's total and flicker contribution |

A kick is a 2 ps triangular current pulse. Its shift is the lag of the kicked CKP edges at the last edge before the next kick less the lag at the last edge before it. The shifts of the 1 fC and 2 fC rings are combined as 2 s(q) − s(2q)/2, which cancels the square term of the response. The ISF value is Γ = −2π (shift / T) q_max / q, with q_max = C V_DD, so an advance counts positive. One ISF shape in six harmonics, with a DC term of each node's own, is fitted to the 48 values against the phase from each node's own rising edge. Edge times are refined on the cubic through the four samples around each crossing.

The white density of a device is its total less its flicker part at 1 GHz, and its flicker coefficient K is the flicker density times the frequency at 10 kHz. Each device is an independent source at the node whose holding source carries its current. With s = Γ / q_max the phase sensitivity at each snapshot, the thermal coefficient is the sum over devices of the cycle mean of s² S_white, divided by 8π². The flicker coefficient is the sum over devices of the square of the cycle mean of s √K, divided by 8π². Then L(f) = thermal / f² + flicker / f³, the 1/f³ corner is flicker / thermal, and the rms period jitter of the 1/f² part is √(thermal / f0³). The density of the frequency deviation is 2 f² L(f), that is 2 thermal + 2 flicker / f in Hz²/Hz, and `phase_noise_dbc_hz` and `frequency_noise_hz2_hz` give both from the coefficients.

## 2 Figures at typical

The figures below come from `signoff sim signoff/blare.toml noise --corner typical` on commit 66cb7eb, which still carried a development bench entry for benches/noise/run.py, on the schematic netlists with estimated wire loads. The code search gave coarse 21, medium 128 and fine 23, and the pilot ran at 4.9935 GHz.

| Figure | Value |
|---|---|
| L(f), thermal part at 1 MHz | −92.7 dBc/Hz |
| L(f) at 1 MHz | −89.1 dBc/Hz |
| L(f) at 10 kHz, 100 kHz, 10 MHz, 100 MHz | −31.6, −61.3, −112.2, −132.7 dBc/Hz |
| thermal coefficient | 532.9 Hz |
| flicker coefficient | 6.867e8 Hz² |
| 1/f³ corner | 1.29 MHz |
| period jitter, 1/f² part | 65.4 fs rms |
| ISF rms, mean of the six nodes | 0.196 |
| ISF DC, mean of the six nodes | 0.0081 |
| fit residual, rms | 0.034 |
| node capacitance from the kicks | 32.9 to 38.3 fF |
| kick nonlinearity, rms of s(2q) − 2 s(q) against 2 s(q) | 3.6 % |
| CPU time of characterise() | 216 and 261 s in two runs |

The ISF is positive around each node's rising edge, up to about 0.3, and negative around its falling edge, down to about −0.4. The node of the enable stage (P1) has the deepest negative lobe, which gives the largest per-node DC offset (−0.046). The rms of every node lies within 3 % of the mean. The flicker term is large because each device's flicker enters only through its own edge, where the ISF has one sign, so the n and p devices do not cancel. The plot doc/plots/dco_phase_noise.png shows the ISF samples, the fitted shape and L(f) of the same run.

The fix of the held operating point (section 3) was run at both lock points through a temporary bench entry, not committed, that called benches/noise/run.py with fixed codes, by `signoff sim` at typical on the tree of commit c364806. The table below compares these estimates with the figures above.

| Figure | Coarse 21, medium 126, fine 32 | Coarse 21, medium 128, fine 23 | Recorded above |
|---|---|---|---|
| pilot frequency | 4.9661 GHz | 4.9935 GHz | 4.9935 GHz |
| L(f), thermal part at 1 MHz | −92.77 dBc/Hz | −92.71 dBc/Hz | −92.7 dBc/Hz |
| L(f) at 1 MHz | −89.14 dBc/Hz | −89.11 dBc/Hz | −89.1 dBc/Hz |
| 1/f³ corner | 1.31 MHz | 1.29 MHz | 1.29 MHz |
| period jitter, 1/f² part | 65.7 fs rms | 65.6 fs rms | 65.4 fs rms |
| ISF rms, mean of the six nodes | 0.194 | 0.196 | 0.196 |
| ISF DC, mean of the six nodes | 0.0064 | 0.0081 | 0.0081 |
| fit residual, rms | 0.031 | 0.034 | 0.034 |
| CPU time of characterise() | 198 s | 230 s | 216 and 261 s |
| refbuf jitter | 77.1 fs | 77.1 fs | 77.1 fs |

With the fix, `signoff sim signoff/blare.toml model --corner typical --at vdd=0.7` on commit 9500e11 ran characterise() at the model's lock point and gave jitter_ps = 0.9964, with cpu_s = 485.5. This is an estimate from simulated sensitivities and device noise, through the model fitted on the schematic. The run needed div_sync in the model bench's cell list, because the reference buffer's decks load REF with the synchroniser, and that entry was changed in the working tree for the run only. The plot doc/plots/model_phase_noise_by_source.png comes from the same run.

## 3 Problems met and their fixes

The first noise deck also held the next stages on CKP and CKN. At a snapshot where CKP sat at 0.350 V, a load inverter sat at its threshold with an output of unbounded DC gain, and its gate leakage returned 3e5 A²/Hz to CKP, which gave +125 dBc/Hz at 1 MHz. The next stages draw no noise current of note from a held node, so the noise deck now leaves them out, and a node whose white density exceeds the thermal noise of 1 S at 400 K fails the run.

At the model's lock point (coarse 21, medium 126, fine 32) the noise deck failed that check, with 4.45e-16 A²/Hz at N1 in snapshot 22. A by-hand rerun of that snapshot put all of it on the drain and source resistors of five devices of the enable stage (N5, N6, N8, N9 and N10), flat from 1 kHz to 1 GHz, at 1, 4 and 9 times the thermal noise of 1 mΩ for each resistor. These resistors are small because the kit gives no source and drain sheet resistance, and their noise can reach a held node in such measure only from an unsound bias. The operating point was at fault. From ngspice's default start the solve at that snapshot went through dynamic gmin stepping, met a singular matrix at the enable stage's ENB node and settled with ENB at −1.0e23 V and −1.0e26 A in the holding source of N1. The log showed only a warning, and .noise ran at that point. Several other snapshots also needed gmin stepping but settled at sound points. At the noise bench's own lock point the old deck passed the check, and the fixed deck gives the same figures there (section 2), so the fault showed only at the model's codes.

The noise deck now sets the enable stage's inner nodes with .nodeset at their enabled levels (ENB and XN at 0 V, XP at the supply). In a by-hand run of the 32 operating points at the model's codes, no snapshot then needed gmin stepping, snapshot 22 settled with ENB at 1 µV, and no node of the 31 other snapshots moved by more than 22 µV. Every snapshot's operating point is also written before its noise, and a node more than 0.1 V outside the rails fails the run. The reference buffer's noise deck carries the same check. The node noise check is kept as it was.

In a development run at typical (codes 21, 129 and 41), kicks of 2 fC were about 8 % of the node's charge swing and their shifts differed by up to 7 % from twice those of 1 fC. The kicks are therefore taken at 1 fC and 2 fC together and combined to cancel the square term.

Linear interpolation of the crossings at the 1 ps step left a scatter of 1 to 2 fs from edge to edge in the lag of a kicked ring, against shifts of a few hundred fs. With the cubic refinement the lag runs smoothly from edge to edge, with steps well under 1 fs.

The same development run held kicks six cycles apart. Each kick left, beyond its prompt shift, a delay that grew by up to 13 fs over the next five cycles whatever its phase, in proportion to the charge. It comes from a slow node (the inner nodes of the banks on their bias resistors are the likely cause) and decays over several nanoseconds. With kicks two cycles apart, the tails of the earlier kicks add to a steady drift of about 7.5 fs a cycle, about 15 fs over each two-cycle window, which is close to the mean tail of one kick. Each measured shift therefore carries about the mean tail rather than its own, an error of a few per cent of the ISF peak that enters mostly the DC term.

## 4 Limits

The pilot samples the ring about 2.2 ns after its start. The DCO bench's notes show the frequency still rising by about 1 % over the next 12 ns, so the snapshots come from a cycle a little slower than the settled one. The white density is read at 1 GHz. The bias resistors of the banks add noise through their coupling capacitors that rises toward the carrier, but at 1 GHz it is about 2 % of the stage devices' in power. The supply, the loads' own noise and the bank switches' noise across the cycle are not included. Only the typical corner has been run.

## 5 Reference buffer

`blare.phase_noise.reference_buffer_jitter` estimates the additive jitter of the rising REF edge through refbuf in the same way. Three refbuf copies with the loads of the refbuf bench hang on one 40 ps edged source, each behind its own 100 Ω. The source runs at 300 ps rather than 3.2 ns, because every node of the buffer settles within a quarter of that. Kicks of 10 aC and 20 aC go to the inner node and to REF once a cycle, at 30 offsets 2 ps apart from 10 ps before the input edge starts, and give the delay per charge h(t) of each node. The noise deck holds REF_IN, the inner node, REF and REFB at 35 snapshots 2.5 ps apart across the edge. The white variance is the integral of h² S_white / 2, of which the 10 kHz to 100 MHz band keeps 0.64 of the reference's first Nyquist zone. The flicker variance is the square of the integral of h √K times ln(10⁴).

The same run gave 77.0 fs of white and 3.0 fs of flicker jitter, 77.1 fs in all, for 22 s of CPU time. This exceeds the 50 fs that the plan budgets for refbuf. A development rerun of the same decks, which gave the same 77.1 fs, split the white jitter into 74.6 fs from the inner node, which the two-fin first stage drives while the 40 ps input edge crosses, and 19.2 fs from REF. The 0.1 ps that the jitter budget gives the reference still holds.
