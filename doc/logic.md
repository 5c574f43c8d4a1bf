# Blare loop logic

## 1 Design

The loop logic turns each TDC conversion into new DCO codes once every reference cycle, and brings the loop from a stopped DCO to lock. It is synthesisable SystemVerilog in rtl/, one module a file, and runs on CKR, the inverted reference. A register file, written through a simple register port, holds every preset and override. On every rising CKR edge an input register takes SIGN, Q[15:0], the lap counter bits LAPA1, LAPA2, LAPB1 and LAPB2, DONE, PH[4:0] and the divider's wrap count WRAP[3:0]. The decoder sorts the held capture into one of four classes and forms a signed code, the PI filter turns the code into a medium code and a fine level, a sigma-delta modulator turns the level into the fine code, and the codes are registered on the next CKR edge. A lock detector and an offset trim watch the same code and class, and four counters count the classes. The start-up sequencer drives the DCO enable, the divider reset and the codes through the band search, closes the loop, measures the loop gain g and the medium step r, and sets the gains. Two modes skip the sequencer: a loop closed from the preset codes and gains, as the transistor decks use, and an open loop.

The table lists the modules.

| Module              | Contents                                                          |
|---------------------|-------------------------------------------------------------------|
| blare_registers     | control registers with their reset values, status read-back      |
| blare_sequencer     | start-up steps, frequency reading from PH and the wrap count, g and r measurement, gain division, failure codes |
| blare_phase_decode  | PH code to DCO-cycle count, the filter drive from PH                |
| blare_tdc_decode    | front of the toggle word, run check, lap counter choice, capture class, offset, sign, close-step code |
| blare_loop_filter   | PI filter in fixed point, hold, medium carry, fine-code sigma-delta modulator, rail flag |
| blare_medium_step   | r, re-estimated after every medium carry                          |
| blare_lock_detect   | lock count, missed-conversion window, sticky loss-of-lock flag    |
| blare_offset_trim   | offset trim in the close step and tracking in lock                |
| blare_logic         | input register, start synchroniser, first-capture rule, the blocks above, class counters, code outputs |
| blare_cosim         | ngspice d_cosim wrapper that loads the registers from plusargs, simulation only |

blare/logic.py is the bit-true Python copy of the same logic, written to read like the RTL. The TDC bench, the lock benches and the model use it, and the cocotb benches check it against the RTL.

## 2 Timing

REF rises at t = 0 and starts a conversion, which ends within 1.0 ns. CKR rises at 0.5 Tref (1.6 ns) and the input register holds the result. The code is decoded and filtered during the following cycle and the new medium and fine codes are registered on the next CKR edge, at 1.5 Tref. The latency from a REF edge to the DCO codes is therefore exactly 1.5 reference cycles plus the clock-to-output delay of the logic, about 100 ps. The observed code and class outputs are registered on the same edge as the fine code that they produced.

The register file runs on its own clock. The start bit crosses two CKR flip-flops, and the start_delay register holds it back until that many CKR edges have passed since reset release. With start set before reset release, a loop closed from the presets therefore closes on CKR edge max(start_delay, 2) + 1. That edge only loads the start values into the filter. The capture that it takes is ignored on the next edge, because no TDC reset preceded that conversion. The filter, the lock detector and the counters all skip it, while the observed code and class still show it. The first update therefore comes two edges after the loop closes. The same happens after every stop and start, and when the sequencer closes the loop.

While the loop is stopped, and during reset, the medium and fine outputs show the start values directly, the preset codes or, once the sequencer has begun, its search codes. The DCO therefore holds its preset codes from time zero, before the first CKR edge. Reset holds EN low and the divider in reset, so that the ring and the divider start together, from a stopped ring, when reset is released.

## 3 Registers

The registers sit behind a port that maps directly onto an APB slave: register_clock is PCLK, register_reset_n is PRESETn, register_write is PSEL and PENABLE and PWRITE together, register_address is PADDR[6:2], register_write_data is PWDATA and register_read_data is PRDATA. Writes take effect on the rising register_clock edge, and reads are combinational. Bits above a register's width are ignored on write and read as zero. Reset leaves the loop stopped, the DCO off and the divider held, and nothing runs until start is written. The table gives the writable registers.

| Address | Register       | Bits | Reset value       | Meaning                                                     |
|---------|----------------|------|-------------------|-------------------------------------------------------------|
| 0       | control        | 7    | 0x60              | start (bit 0), mode (bits 2:1), dco_enable (3), divider_release (4), trim_enable (5), crossing_enable (6) |
| 1       | divider_select | 3    | 2                 | S, N = 14 + S, 0 to 4                                       |
| 2       | coarse         | 5    | 16                | coarse preset code                                          |
| 3       | medium         | 8    | 128               | medium preset code                                          |
| 4       | fine_start     | 23   | 2097152 (32.0)    | integrator start, fine codes with 16 fractional bits        |
| 5       | kp             | 18   | 17920 (0.273)     | Kp of the loop closed from the presets, fine codes a LSB, 16 fractional bits |
| 6       | ki             | 18   | 210 (0.0032)      | Ki of the loop closed from the presets                      |
| 7       | medium_step    | 22   | 1310720 (20.0)    | r at start, fine codes with 16 fractional bits; its whole part is the fine step D of the r measurement |
| 8       | offset         | 6    | 6                 | OFFSET of the decoder in LSB until the trim acts            |
| 9       | lock_cycles    | 10   | 64                | consecutive in-bound captures needed for lock               |
| 10      | lock_bound     | 6    | 4                 | largest code magnitude in LSB that counts toward lock       |
| 11      | loss_bound     | 6    | 24                | largest code magnitude in LSB that keeps lock               |
| 12      | missed_limit   | 5    | 4                 | none and corrupt captures in 16 that flag loss, 0 to 16     |
| 13      | start_delay    | 10   | 0                 | CKR edges after reset release before start acts             |
| 14      | kp_start       | 18   | 10000 (0.153)     | Kp of the close step, Kp g = 0.04 at g = 0.256              |
| 15      | ki_start       | 18   | 320 (0.0049)      | Ki of the close step, Ki g = 0.00125 at g = 0.256           |
| 16      | step_bound     | 22   | 65536 (1.0)       | largest change of r in one re-estimate                      |
| 17      | trim_level     | 7    | 48 (3.0)          | fractional trim level while the loop is stopped, trim units with 4 fractional bits, 0 to 96 |
| 18      | units_per_lsb  | 7    | 64 (4.0)          | trim units in one LSB, 4 fractional bits                    |
| 19      | crossing_step  | 17   | 25600 (0.39)      | fine-code offset of a crossing of code 0 from the presets, fine codes with 16 fractional bits, 0.1 LSB a cycle at g = 0.256 |

The mode field selects how start acts. The table gives the modes.

| Mode | Name      | On start                                                                       | EN and RSTB                  |
|------|-----------|--------------------------------------------------------------------------------|------------------------------|
| 0    | sequencer | runs the start-up sequencer of section 4                                       | from the sequencer           |
| 1    | presets   | closes the loop from the preset codes and gains, the sequencer skipped         | dco_enable, divider_release  |
| 2, 3 | open      | nothing, the DCO holds the preset codes                                        | dco_enable, divider_release  |

Clearing start stops the loop and returns the sequencer to idle. The read-only registers below report the state of the logic.

| Address | Register        | Bits | Meaning                                                               |
|---------|-----------------|------|-----------------------------------------------------------------------|
| 20      | status          | 12   | state (3:0), failure (6:4, section 4.5), lock (8), loss of lock (9), rail (10), trimmed (11) |
| 21      | g_measured      | 12   | G = 256 g, g in LSB a cycle a fine code                               |
| 22      | r_measured      | 22   | r in effect, fine codes with 16 fractional bits                       |
| 23      | kp_used         | 18   | Kp in effect                                                          |
| 24      | ki_used         | 18   | Ki in effect                                                          |
| 25      | offset_used     | 6    | OFFSET in effect, the register's until the trim acts (section 7)      |
| 26 to 29| count_valid, count_saturated, count_none, count_corrupt | 16 each | capture counts |
| 30      | trim_level_used | 7   | fractional trim level in effect (section 7.2)                          |

## 4 Start-up sequencer

The sequencer runs in mode 0 once start is across. Each step has a fixed length or a cycle bound, so it never hangs. The table gives the steps in order, with their length in CKR edges. State numbers are those of the status register.

| State | Step      | Action                                                                          | Edges              |
|-------|-----------|---------------------------------------------------------------------------------|--------------------|
| 0     | idle      | DCO off, divider held, preset codes shown                                        | until start        |
| 1     | enable    | DCO on at coarse 0, medium 128, fine 32, divider held                             | 16                 |
| 2     | coarse    | coarse codes upwards from 0 to the first that reads fast, divider running        | at most 32 x 12    |
| 3     | medium    | binary search of the medium code within 96 to 159, at coarse c and then c + 1   | 2 x 6 x 36         |
| 4     | check     | frequency at the chosen codes against the target                                 | 36                 |
| 5     | restart   | divider reset for two edges, released                                            | 4                  |
| 6     | close     | loop closed at kp_start and ki_start, driven from PH while captures are not valid, offset trimmed | at most 1024 |
| 7     | measure_g | leading step, four open-loop segments of a 4-code fine step, return                  | at most 176        |
| 6     | close     | loop closed again until captures are centred                                     | at most 1024       |
| 8     | measure_r | four open-loop segments, a medium step on alternate ones                         | 48                 |
| 9     | gains     | 2^30 / G by restoring division, then Kp, Ki and r                                | 32                 |
| 10    | acquire   | loop closed at the measured gains, lock detector running                         | at most 1024       |
| 11    | locked    | lock asserted; the loop, the detector, r and the trim keep running               | until stopped      |
| 15    | failed    | loop stopped, DCO left running at the search codes and fine 32, failure code set | until stopped      |

### 4.1 Frequency reading

Each search trial sets its codes, skips four edges while the DCO settles, and then adds up per-cycle readings, 8 in the coarse search and 32 in the medium search and the check. A reading is (WRAP - WRAP_before mod 16) x N + (c - c_before), where c is the DCO-cycle count that PH encodes and both words were registered on successive CKR edges. The divider captures its wrap count with PH on the same CKV edge (design review record, row S3), so the sum F is the number of DCO cycles in the window, to one cycle. The wrap count must step on the DCO edge where c returns to 0. The target is T = 32 N, or 8 N in the coarse search, and a trial reads slow when F < T. A 32-cycle window resolves 1/(32 N) of frequency, about 0.2 %, and an 8-cycle window 0.8 %, a tenth of a coarse step.

PH is decoded as in spice/divider.spice: PH2..PH0 give the prescaler cycle k (7 1 2 4 5 3 0 for k = 0 to 6), PH4 PH3 give the phase p in it (00 11 01 for p = 0 1 2), and c = (L(0) + ... + L(k-1) + p - 2) mod N with L(j) = 2 + S0[j = 1] + S1[j = 3 or 6] + S2[j = 1, 3, 4 or 6]. A code that the divider never gives at the selected S stops the search with failure 6.

### 4.2 Search

The coarse search steps the coarse code up from 0 at medium 128 and stops at the first code that reads fast, or at 31. It keeps c, the code below that one, which is the largest coarse code that reads slow, or 0. A binary search would try coarse 16 and 24 first, which can drive the DCO far above the divider's 7.3 GHz limit at a fast corner or at N = 18, where a divider that drops edges reads slow and the search runs away. The medium search is binary over 6 bits above 96, at coarse c and again at c + 1 when c is below 31, keeping each trial bit while the DCO reads slow. Its trials stay within 32 codes of mid (design review record, row S1). No trial of either search therefore runs the DCO more than a coarse step and half the medium range above the target, about 1.2 times, which is 6.8 GHz at N = 18. The sequencer keeps c or c + 1, whichever leaves the medium code nearer 128, c on a tie. The check step then reads the frequency at the chosen codes. If it lies below 0.98 T the sequencer fails with code 1, and above 1.02 T with code 2. This happens when the search ends on coarse 0 or 31 with the target out of reach.

### 4.3 Restart and close

The restart step holds the divider in reset for two edges and releases it. The divider circuit retimes the release to REF, so the first FB edge lands within two DCO periods of REF (design review record, row R2). The close step then closes the loop at kp_start and ki_start, from fine 32 and the chosen medium code. A valid capture drives the filter with its code. A capture that is not valid drives it from PH when PH is a known code other than c = 0 (Design review of the Blare plan, review of the changes after the first loop, row C1). An FB that is late has c near N, an early one c just above 0, and the code given is 64 LSB a DCO cycle, clipped to +-511, near the 80 LSB of a 5 GHz cycle. A saturated capture with c = 0 drives the filter with its own full-scale code, and none and corrupt captures hold it.

The offset register is trimmed in this step, where the phase sweeps through zero (section 7). Until then the decoder forms the close-step code of section 5, which changes sign at zero whatever the register holds, and classes no raw code as corrupt. The close step ends, once the offset is trimmed, after 32 consecutive valid captures within +-8 LSB, on the first of them within +-1 LSB. A loop that still slews by half an LSB a cycle leaves that band sooner, and would carry the open-loop measurement out of the TDC's range. The measurements hold the integrator without the last proportional term, which is worth 0.04 LSB a cycle for each LSB of the last code at Kp g = 0.04, so a step that ended at 8 LSB would leave the phase drifting by a third of an LSB a cycle (logic-cold-start-slow-g-repeat in doc/notes). The step fails within 512 edges, with code 7 when the offset is still not trimmed, for instance when the TDC never converts, and with code 3 otherwise. With trim_enable clear the register is used as written, and the step ends on the 32 captures alone.

### 4.4 Gain and medium-step measurement

Both measurements hold the filter and drive the fine-code modulator from the integrator plus the step, without the last proportional term, so the DCO keeps the mean frequency that the loop had found. The filter registers the fine step, and the medium step is registered beside it, so both reach the DCO on the edge after the sequencer sets them. Each of the four segments applies its step for 12 edges and reads the code after 3 and after 11 edges, 8 whole reference cycles apart. The slope of a segment is the code at its start less the code at its end, in LSB over 8 cycles.

The g measurement first steps the fine code by 4 codes in the direction that moves the code away from zero, until a valid capture reads 16 LSB or more from zero or for 64 edges at most, then by 4 codes alternately up and down over the four segments, the first towards zero, and ends with the step towards zero for as many edges as the leading step took before the loop closes again. The leading step puts the phase 16 LSB from zero whatever g, so that the triangle lies on one side of code 0, whose width would otherwise enter the slope. Around the test plant at N = 14 to 18 over eight divider phases every reading lay 6 to 19 LSB from zero, and on the model fits of the six supply-end runs of the CI run of 0a6c51e 4 LSB or more from zero and 13 LSB or more inside full scale. A segment whose two readings are not both outside code 0 and of one sign counts as a capture that is not valid. The return leaves the phase near zero, so the next close step starts with a settled integrator. G = 2 x sum of s x slope over the four segments, with s the sign of each step, is 256 g, and a constant frequency error cancels. The r measurement then closes the loop again until captures are centred, and applies a step of the medium code by one together with a fine step of -D, where D is the whole part of the medium_step register, on the first and third segments only. The direction is up when the integrator is at least D + 2 codes, so the fine code stays inside its bank. With the same sign rule, R = 16 g (r - D) and r = D + 16 R / G, the correction limited to +-8 codes.

A capture that is not valid inside the leading step or a segment, or a g segment read across code 0, sends the sequencer back to the close step and restarts both measurements, at most three times in all. The return is not checked. The third failure, or G outside 16 to 1023 (g outside 1/16 to 4), stops the sequencer with code 4.

### 4.5 Gains and acquisition

The gains step divides 2^30 by G, one quotient bit an edge, and sets Kp = 0.07 / g and Ki = Kp^2 g / 6 (design review record, row R7) as (2^30 / G) x 1174405 / 2^30 and (2^30 / G) x 13701 / 2^30 in units of 2^-16, and loads r. The acquire step runs the loop at these gains with the lock detector and the medium-step tracker on. Lock moves the sequencer to the locked state. The step fails with code 5 when lock has not come within 1024 edges.

The table lists the failure codes.

| Code | Name          | Cause                                                                       |
|------|---------------|-----------------------------------------------------------------------------|
| 0    | none          | no failure                                                                  |
| 1    | too_slow      | frequency at the chosen codes below 0.98 T                                  |
| 2    | too_fast      | frequency at the chosen codes above 1.02 T                                  |
| 3    | no_conversion | no run of 32 centred valid captures within 512 edges of the close step, the offset trimmed |
| 4    | measurement   | a capture not valid or a g segment across code 0, three times, or G out of range |
| 5    | no_lock       | no lock within 1024 edges of acquisition                                    |
| 6    | phase_code    | a PH code that the divider never gives, during a frequency reading          |
| 7    | no_trim       | the offset not trimmed within 512 edges of the close step                   |

## 5 Decoder

Each stage of the line clocks its own TSPC toggle flop, and no flop is ever cleared by a neighbour. Every flop and both lap counters reset to ones. The pulse enters at stage 0, the coupling stage that takes the offset pulse, and passes stages 0 to 15 in each lap. A conversion that ends after stage e of lap M (raw = 16 M + e) has passed stage k M + 1 times for k <= e and M times beyond, and flop k holds (passes + 1) mod 2. The word is therefore one run of flops equal to Q0 followed by one run of the other value, and the front follows the last flop of the first run. Two ripple counters extend flops 0 and 8 to three bits, {LAPA2, LAPA1, Q0} and {LAPB2, LAPB1, Q8}, each holding (passes of its stage - 1) mod 8. The decoder takes the lap from counter A when the front lies 4 to 12 stages after stage 0, and otherwise from counter B, adding one when the front lies before stage 8, so the counter that is read never had its source stage clocked near the capture. The decoder forms

```
raw  = 16 lap + e
code = SIGN ? (raw - OFFSET) : (OFFSET - raw)
```

with OFFSET an integer register equal to raw at zero input error. With the offset pulse half an LSB off a code edge, zero error lies in the middle of a code and every code, the zero code too, is one LSB wide. This mid-tread code is deliberate, because a mid-rise code with a mid-code offset halves the two centre codes and nearly doubles the small-signal gain. The code is 8-bit two's complement. Note that the all-equal word is the end-of-lap code e = 15 of every lap.

Every capture is given a 2-bit class. The rules below are applied in order, and the first that matches decides.

| Rule | Capture                                              | Class         | Code              |
|------|------------------------------------------------------|---------------|-------------------|
| 1    | DONE low                                             | saturated (1) | +48 or -48 with SIGN |
| 2    | not one run of each value                            | corrupt (3)   | 0                 |
| 3    | lap 7, every flop set                                | none (2)      | 0                 |
| 4    | lap 7, any other word                                | corrupt (3)   | 0                 |
| 5    | lap 3 to 6                                           | saturated (1) | +48 or -48 with SIGN |
| 6    | lap 0 to 2, in the close step before the trim        | valid (0)     | close-step code   |
| 7    | lap 0 to 2, raw >= OFFSET                            | valid (0)     | as above          |
| 8    | lap 0 to 2, raw < OFFSET                             | corrupt (3)   | 0                 |

DONE is the inverted level of one line node captured with the word, so it is low while the line still holds a pulse at capture. That covers a pulse alive past full scale and a ring latched past full scale, whose word (every flop toggled once) would otherwise read as the end of lap 0. The reset word, every flop and counter at one, is lap 7 and means that no conversion took place. Full scale lies beyond the largest valid code, 47 - OFFSET, for every offset, so the transfer curve stays monotonic into saturation.

In the sequencer's close step, until the offset is trimmed, rule 6 decodes every conversion as

```
m    = min(smallest raw code so far, OFFSET + 8, raw)
code = SIGN ? max(raw - m, 1) : -max(raw - m, 1)
```

where the smallest raw code is taken over the converted captures of the close step (section 7). The code never reads 0 and always carries SIGN, so the phase keeps crossing zero whether the register lies above the offset, as the reset value of 6 does at fast (3.6 to 4.8 LSB), or below it, as at slow (about 10 to 11 LSB). The cap of OFFSET + 8 keeps a first conversion far from zero from leaving the loop to creep in on codes of one, while an offset up to 8 above the register still gives codes of ±1 at zero (logic-close-decode-creep in doc/notes). The presets mode, and the sequencer with trim_enable clear, always use rules 7 and 8.

## 6 Loop filter

The filter works in fixed point with 16 fractional bits, and all its quantities are in fine codes. It updates on valid and saturated captures and holds the integrator, u and the medium code on none and corrupt ones. Its code input is 10 bits wide, so that the close step of the sequencer can drive it from PH beyond the TDC's full scale. For a code c in LSB, each update computes

```
I' = clip(I + Ki c, 0, 64)
u  = I' + Kp c
```

Positive codes mean that FB is late, so they raise the fine code. The medium carry is decided on the integrator. When floor(I') leaves the band 8 to 56, the medium code steps by one and both I' and u move back by r, the medium step in fine codes. The table gives the three cases of an update.

| Condition                        | Medium code | Integrator       | u kept           |
|----------------------------------|-------------|------------------|------------------|
| floor(I') > 56 and medium < 255  | + 1         | clip(I' - r)     | u - r            |
| floor(I') < 8 and medium > 0     | - 1         | clip(I' + r)     | u + r            |
| otherwise                        | held        | I'               | u                |

The proportional path alone can therefore never carry, and full-scale codes of alternating sign leave the medium code in place. Deciding on u instead toggled the medium code on every cycle of alternating ±48 with Kp = 0.35. After a carry the integrator sits r, about 20 codes, inside the band, which gives the carry its hysteresis. The medium code never leaves 0 to 255, and the integrator never winds up while the medium bank sits at an end. The coarse code is not touched while the loop runs. The products Kp c and Ki c are formed exactly in 28 bits.

A first-order sigma-delta modulator drives the fine bank from u on every CKR edge while the loop runs, whether the filter updates or holds. A 16-bit accumulator A takes the fraction of u, and its carry adds to the whole part:

```
S = A + frac(u)
A = S mod 2^16
f = clip(floor(u) + floor(S / 2^16), 0, 64)
```

The fine thermometer has F[i] = 1 for i < f. The mean of f over 2^16 edges from a cleared accumulator equals u exactly, so the proportional path acts on every code instead of moving the fine bank by one code or none. The clip comes after the modulator, outside its feedback, so a u hundreds of codes beyond either end, as the PH drive of the close step gives (Kp of 0.15 against codes of ±511), stores nothing, and the bank leaves the rail on the first edge after u returns (Design review of the Blare plan, row N5). The accumulator is cleared while the loop is stopped. In the measurements of section 4.4 the modulator takes the integrator plus the sequencer's fine step in place of u. A fine step of about 0.7 MHz adds white phase noise near -133 dBc/Hz, about 0.1 ps rms (Blare architecture, section 11).

The rail flag is asserted while the medium and fine codes both sit at the same end of their banks, medium 255 with fine 64 or medium 0 with fine 0. The loop then has no range left in that direction.

### 6.1 Medium step r

r starts from the medium_step register when the loop runs from the presets, and from the measured value when the sequencer sets the gains. It is then re-estimated after every medium carry in the acquire and locked steps, and whenever the loop runs from the presets. At a carry the tracker stores u, the control before the carry. After 32 further updates without a carry it reads u again and takes the fine-code jump that the carry caused, J = u_before - u_after for a carry up and the reverse for a carry down. By then the proportional path has taken up the frequency error that a wrong r leaves. r moves half way towards J, by at most the step_bound register (1.0 fine code by default), and stays within 0 to 64. A new carry inside the 32 updates restarts the count. Updates that hold, on none and corrupt captures, are not counted. Full-scale codes of alternating sign never carry, so they never move r.

## 7 Lock detection and offset trim

Lock is asserted once LOCK_CYCLES consecutive valid captures have held |code| <= LOCK_BOUND (0 acts as 1). Once asserted it stays until loss of lock. With lock asserted, loss of lock is flagged by a valid capture with |code| > LOSS_BOUND, by any saturated capture, or when none and corrupt captures make up MISSED_LIMIT or more of the last 16 captures. A none, corrupt or saturated capture also restarts the lock count. The loss flag clears lock and stays set until the loop is stopped or reset, while lock may be asserted again in the meantime. The four numbers are the registers lock_cycles, lock_bound, loss_bound and missed_limit of section 3. The detector runs in the acquire and locked steps of the sequencer and whenever the loop runs from the presets.

The counters count the captures of each class while the loop runs, the ignored first capture excepted. Each is 16 bits wide, stops at 65535 and is cleared only by reset.

### 7.1 Offset trim

The offset trim runs while the loop runs, when the trim_enable bit is set, and acts on the converted captures, those with one front in the first three laps and DONE high, whatever the offset register holds. Every raw code is at least the whole part of the offset pulse, so the smallest one seen while the phase sweeps or dithers through zero is the offset. The value in effect is read back as offset_used, and trimmed is set once the trim has acted, while the offset register keeps the written value. The trim clears when the loop stops or trim_enable is cleared. The table gives its thresholds.

| Quantity                                   | Value               |
|--------------------------------------------|---------------------|
| hold of the close-step minimum             | 64 conversions      |
| tracking window                            | 256 captures        |
| lower codes for a step down                | 4 in one window whose conversions hold both signs |
| windows above the register for a step up   | 4 in a row          |

In the sequencer's close step the trim keeps m, the smallest raw code of the step, for the decoder of section 5. It trims, setting offset_used to m, once m has held unchanged over 64 conversions and both signs have been seen among the conversions after the one that set it, so that the phase has crossed zero since (Review of the self-calibrating loop, finding M1). The sign of the conversion that set m does not count, because a single fast sweep through zero can pass the lowest code (logic-close-trim-fast-sweep in doc/notes). The decoder uses rules 7 and 8 from then on, and a raw code below the trimmed offset is classed corrupt. An untrimmed close step fails with code 7.

From the trim until lock, in the close step, both measurements, the gains step and acquisition, a converted raw code exactly one below offset_used steps it down by one code, and the decoder uses the lower offset on the same edge, so that capture is valid with code 0. The close step can trim one code high when the lowest code occurs only within a small fraction of an LSB of zero, and that code would otherwise be classed corrupt, send a measurement back to the close step and restart the lock count. A code two or more below stays corrupt. In lock only the tracking rule below applies, and the presets mode never steps down this way.

In lock, in the sequencer's locked state and whenever the loop runs from the presets, the trim follows the offset slowly and against outliers, since the offset drifts only about 6e-5 LSB a µs (finding M4). The captures are counted in windows of 256 while lock is asserted, and a capture out of lock clears the window and the run of windows. Four converted raw codes below offset_used within one window, whose conversions hold both signs, step it down by one code at once and start a new window. The lower codes themselves may all come from one side, because the late and early offset pulses of the present TDC differ by 0.8 to 1.2 LSB and only the smaller one gives them. A window whose smallest raw code lies above offset_used, with at least one conversion, adds to a run, and the fourth such window in a row steps it up by one code. A single runt code, which the corrupt class exists to reject, therefore changes nothing. In the presets mode the tracking starts from the offset register, and nothing else in that mode depends on the trim.

### 7.2 Fractional trim

The offset pulse T is not an integer number of LSB, and with the mid-tread code and an integer OFFSET the zero code is 2 (1 - frac T) LSB wide. That width sets the loop's gain in lock, so the logic holds it near one LSB by lengthening T with six identical trim units T0 to T5, each about a quarter of an LSB. The trim level holds the number of units in effect with 4 fractional bits, 0 to 6 units, and while the loop runs a first-order sigma-delta turns it into a unit count of 0 to 6 on every CKR edge, driven as the thermometer T (T[i] = 1 for i < count). Over 16 edges the mean count equals the level exactly. While the loop is stopped the accumulator is cleared and the count is the whole part of the level. While the loop is stopped, or with trim_enable or crossing_enable clear, the level is the trim_level register, so a run that starts in lock can preset it. The level in effect is read back as trim_level_used.

The level is set by crossing code 0 slowly in open loop. The integrator is held and the modulator takes it plus a fractional fine-code offset of crossing_step, which the sequencer sets to 0.1 LSB a cycle from the measured g (0.1 x 2^16 x 256 / G fine codes), and which the crossing_step register sets in the presets mode. The crossing has three legs:

1. Up by crossing_step until a valid code of -3 or below.
2. Down by crossing_step until a valid code of +3 or above. Codes -2, 0 and +2 are counted as n-2, n0 and n+2.
3. Up by crossing_step until a valid code of 0 or below, when the loop closes again.

Each leg ends on a code rather than on a count of edges, so a loop that still drifts by less than 0.1 LSB a cycle is crossed in full, and a crossing usually takes about 120 edges. Code 0 is then about 2 n0 / (n+2 + n-2) LSB wide. Codes ±2 give the rate rather than codes ±1, because the rounded tip of the TDC widens codes ±1 by up to 0.6 LSB (logic-crossing-legs in doc/notes). The level moves by

```
E      = 2 n0 - n+2 - n-2
change = (E units_per_lsb + 64) >> 7     sixteenths of a unit
```

so the offset grows when code 0 is wider than one LSB, and a crossing that sees no code 0 moves it down. At 0.1 LSB a cycle n+2 + n-2 is about 20, so the offset moves by about 0.16 of the width's error. Near one LSB the rounded tip moves the width three to six times as fast as the offset, and this gain does not overshoot there. A leg that runs 128 edges, a saturated capture or a valid code of magnitude 5 or more stops the crossing without a change, so a drifting loop does not stay outside the lock bound for long. When the new level would pass 6 units, OFFSET steps down by one and the level moves back by units_per_lsb on the same edge, and when it would pass 0 units, OFFSET steps up and the level moves forward. The step of OFFSET sets offset_used and trimmed as the tracking trim of section 7.1 does, and clears its window.

The table gives when a crossing starts. The first starts inside the lock detector's window, so it costs no edges of the lock time as long as the phase stays within the lock bound, and later ones run in lock.

| Crossing  | Starts when                                                         |
|-----------|---------------------------------------------------------------------|
| first     | the lock count reaches 32, or lock is asserted, in acquisition or from the presets |
| refinement | 256 edges in lock after the last, while the last moved the level by more than 1 sixteenth or stopped |
| drift     | 16384 edges in lock after the last, once the last moved it by 1 sixteenth or less |

The crossings stop, and the level returns to the register, when the loop stops or either enable bit is cleared. The integer rules of section 7.1 stay, but the tracking in lock and the step down before lock hold while a crossing runs. A step of OFFSET inside a crossing would leave its counts on two offsets, and around the test plant such a step followed by the crossing's own move put the pulse below OFFSET and flagged loss of lock. Outside the crossings the two act in the same direction: the integer rules correct OFFSET when the pulse has moved a whole LSB from it, and the crossings centre code 0 on the code that results.

## 8 Ports of blare_logic

The table gives the ports of the synthesisable top.

| Port                      | Dir | Bits | Meaning                                                    |
|---------------------------|-----|------|------------------------------------------------------------|
| ckr                       | in  | 1    | logic clock, REF inverted, rising edge active              |
| reset_n                   | in  | 1    | asynchronous reset of the loop, active low                 |
| sign, samples, laps, done | in  | 1, 16, 4, 1 | TDC outputs SIGN, Q, {LAPB2, LAPB1, LAPA2, LAPA1}, DONE |
| phase                     | in  | 5    | divider PH                                                 |
| wrap                      | in  | 4    | divider wrap count, captured with PH                       |
| register_clock            | in  | 1    | register clock, rising edge active                         |
| register_reset_n          | in  | 1    | asynchronous reset of the registers, active low            |
| register_write            | in  | 1    | write strobe                                               |
| register_address          | in  | 5    | word address                                               |
| register_write_data       | in  | 32   | write data                                                 |
| register_read_data        | out | 32   | read data of the addressed register                        |
| enable                    | out | 1    | EN                                                         |
| coarse_code, medium_code  | out | 5, 8 | C, M                                                       |
| fine_thermometer          | out | 64   | F, F[i] = 1 for i < fine_code                              |
| select, divider_reset_n   | out | 3, 1 | S, RSTB                                                    |
| code                      | out | 8    | observed signed code                                       |
| capture_class             | out | 2    | observed class: valid 0, saturated 1, none 2, corrupt 3; none while stopped |
| fine_code                 | out | 7    | fine code driven, 0 to 64                                  |
| rail                      | out | 1    | filter's medium and fine codes at the same end of their banks |
| lock, loss_of_lock        | out | 1, 1 | flags                                                      |
| state, failure            | out | 4, 3 | sequencer state and failure code of section 4; state 12 while the loop runs from the presets, 13 in the open mode |
| g_measured, r_measured    | out | 12, 22 | G and r in effect, as read back                          |
| kp_used, ki_used          | out | 18, 18 | gains in effect                                          |
| offset_used, trimmed      | out | 6, 1 | OFFSET in effect, trim done                                |
| trim_thermometer          | out | 6    | T, T[i] = 1 for i < trim_units                             |
| trim_level, trim_units    | out | 7, 3 | fractional trim level in effect and the unit count driven  |
| count_valid, count_saturated, count_none, count_corrupt | out | 16 each | saturating class counters     |

## 9 Co-simulation wrapper

blare_cosim is the top that ngspice loads through d_cosim with simulation="ivlng". In the analog deck every bit between the logic and the analog blocks passes one kit INVx1_ASAP7_75t_R, so the wrapper inverts every sensed element except the reset, and drives complements on every element that feeds an inverter. The logic clocks on CKR rising, which is the falling edge of element 0. The d_cosim delay parameter sets the clock-to-output delay and should be 100p.

The input vector has 33 elements, in the order below. In the SPICE instance, element 0 is the first node of the input list. The decks tie WRAP0 to WRAP3 to ground until the divider counts its own wraps, and the loop from the presets never reads them.

| Element  | Signal          | Polarity                 |
|----------|-----------------|--------------------------|
| 0        | CKR             | complement               |
| 1        | SIGN            | complement               |
| 2 to 17  | Q0 to Q15       | complement               |
| 18 to 21 | LAPA1, LAPA2, LAPB1, LAPB2 | complement    |
| 22       | DONE            | complement               |
| 23 to 27 | PH0 to PH4      | complement               |
| 28 to 31 | WRAP0 to WRAP3  | complement               |
| 32       | reset           | true, active low         |

The output vector has 108 elements, in the order below. The instance must list all of them, since ngspice warns of mismatched output counts otherwise and the benches fail on that warning.

| Element    | Signal          | Polarity   |
|------------|-----------------|------------|
| 0          | EN              | complement |
| 1 to 5     | C0 to C4        | complement |
| 6 to 13    | M0 to M7        | complement |
| 14 to 77   | F0 to F63       | complement |
| 78 to 80   | S0 to S2        | complement |
| 81         | RSTB            | complement |
| 82 to 87   | T0 to T5        | complement |
| 88         | lock            | true       |
| 89         | loss of lock    | true       |
| 90 to 97   | CODE0 to CODE7  | true, two's complement |
| 98 to 104  | FINE0 to FINE6  | true       |
| 105, 106   | CLASS0, CLASS1  | true, class of the capture shown on CODE |
| 107        | RAIL            | true       |

The lock bench was run once at typical with this wrapper (`signoff sim signoff/blare.toml lock --corner typical`, schematic, 1700 CPU-seconds), on the build of commit 66e2c4f. Later commits changed only the sequencer, which the lock deck does not start. Every figure it printed, from the probes to the locked tail, matched the results record of the earlier wrapper to the printed digit, among them lock at cycle 25, a residual of 0.5759 ps and a static error of 3.9164 ps.

In the Verilog source, elements 0 to 31 of the input list are sense[31 - k] and element 32 is reset_sense, a port of its own, because no port may be wider than 32 bits. A probe deck under ivlng with a 32-bit and a 1-bit input port passed each of 33 elements to its place, and a deck of this wrapper with its 33 input and 108 output elements drove coarse 21 on C0 to C4 and five trim units on T0 to T5 from the plusargs +coarse=21 and +trim_level=80. Element k of the output list is drive[107 - k]. The outputs leave through four ports, drive_0 to drive_3 of 27 bits each, which the SPICE instance lists as one vector. The ngspice co-simulation shims cannot carry a port wider than 32 bits, and under Verilator the declared port order holds only among ports of one width class (17 to 32 bits here). The register read port, the state, the failure code and the class counters are not brought out of the wrapper.

## 10 Presets

The wrapper reads each preset at time zero from a plusarg in the sim_args of the d_cosim model, as a decimal integer in the register's own units, and prints the values it took on one line that starts with `blare_cosim: presets`. A value above the register's range prints `blare_cosim: error` and stops the logic simulation, so a bench must fail on that line. It then resets the register file and writes every register through the register port at time zero, with zero-delay pulses of the register clock, so the DCO sees the preset codes before the first CKR edge. With no plusargs the loop is open at mid codes, with the DCO and divider running.

| Plusarg          | Register          | Unit                         | Default            |
|------------------|-------------------|------------------------------|--------------------|
| divider_select   | divider_select    | S, 0 to 4                    | 2                  |
| coarse           | coarse            | code, 0 to 31                | 16                 |
| medium           | medium            | code, 0 to 255               | 128                |
| fine_start       | fine_start        | fine codes x 65536, to 64.0  | 2097152 (32.0)     |
| kp               | kp                | fine codes/LSB x 65536       | 17920 (0.273)      |
| ki               | ki                | fine codes/LSB x 65536       | 210 (0.0032)       |
| medium_step      | medium_step       | fine codes x 65536           | 1310720 (20.0)     |
| offset           | offset            | LSB, 0 to 63                 | 6                  |
| lock_cycles      | lock_cycles       | cycles, 0 to 1023            | 64                 |
| loop_enable      | control: mode 1 and start | 0 or 1               | 0                  |
| dco_enable       | control: dco_enable | 0 or 1                     | 1                  |
| divider_release  | control: divider_release | 0 or 1                | 1                  |
| lock_bound       | lock_bound        | LSB, 0 to 63                 | 4                  |
| loss_bound       | loss_bound        | LSB, 0 to 63                 | 24                 |
| missed_limit     | missed_limit      | captures in 16, 0 to 16      | 4                  |
| loop_start       | start_delay       | CKR edges, 0 to 1023         | 0                  |
| sequencer        | control: mode 0 and start | 0 or 1               | 0                  |
| trim             | control: trim_enable | 0 or 1                    | 1                  |
| kp_start         | kp_start          | fine codes/LSB x 65536       | 10000 (0.153)      |
| ki_start         | ki_start          | fine codes/LSB x 65536       | 320 (0.0049)       |
| step_bound       | step_bound        | fine codes x 65536           | 65536 (1.0)        |
| trim_level       | trim_level        | sixteenths of a unit, to 96  | 48 (3.0)           |
| units_per_lsb    | units_per_lsb     | sixteenths of a unit, to 127 | 64 (4.0)           |
| crossing_step    | crossing_step     | fine codes x 65536           | 25600 (0.39)       |
| crossing         | control: crossing_enable | 0 or 1                | 1                  |

sequencer takes precedence over loop_enable, and with neither the wrapper writes the open mode with start clear. With loop_start K of 2 or more the loop closes on edge K + 1 and the first update comes on edge K + 3, as before the start bit was synchronised; with K below 2 the loop closes on edge 3.

The presets line names them in the order of the table, for example

```
blare_cosim: presets divider_select=2 coarse=16 medium=128 fine_start=2097152 kp=17920 ki=210 medium_step=1310720 offset=6 lock_cycles=64 loop_enable=0 dco_enable=1 divider_release=1 lock_bound=4 loss_bound=24 missed_limit=4 loop_start=0 sequencer=0 trim=1 kp_start=10000 ki_start=320 step_bound=65536 trim_level=48 units_per_lsb=64 crossing_step=25600 crossing=1
```

The default gains suit a loop gain g of 0.26 LSB per fine code and cycle (1 MHz fine step, 2.5 ps LSB, N = 16), where Kp g = 0.07 and Ki g = (Kp g)^2 / 6. A bench that runs at a corner sets the gains from its own measured g. For example, the behavioural loop deck starts the loop at mid codes with a TDC offset of 5:

```
.model logic_model d_cosim simulation="ivlng" delay=100p
+ sim_args=["blare_cosim.vvp" "+loop_enable=1" "+divider_select=2" "+coarse=16"
+ "+medium=128" "+fine_start=2097152" "+kp=17920" "+ki=210" "+medium_step=1310720"
+ "+offset=5" "+lock_cycles=64"]
```

`make logic` builds build/logic/blare_cosim.vvp with Icarus, and the deck needs that file in its run folder. `make lint` runs Verilator with -Wall over the wrapper and over the synthesisable top, and both are clean. The waivers are on the upper bits of the register write data and on the wrapper's status and counter outputs, which no deck reads.

## 11 Python copy

blare/logic.py holds every block of the logic in Python, bit for bit. The table lists what it provides.

| Name                                      | Meaning                                                      |
|-------------------------------------------|--------------------------------------------------------------|
| classify(sign, samples, lap, done, offset, minimum=None) | class, raw and code of one capture, samples with Q[i] in bit i and lap as an integer; with minimum, the close-step code of section 5 with m = min(minimum, raw) |
| Capture                                   | frozen result: kind ("valid", "saturated", "none", "corrupt"), raw (valid only, else None), code (0 for none and corrupt), number (the 2-bit class) |
| word_for(raw)                             | toggle word and lap counter bits of a conversion that ends at raw, laps 0 to 6 |
| phase_count(phase, select)                | DCO-cycle count c of a PH code, None for a code the divider never gives |
| modulated(accumulator, level)             | one edge of the fine-code modulator: the new accumulator and the fine code |
| Filter, MediumStep, LockDetect, OffsetTrim, Sequencer | the blocks, each stepped once a CKR edge          |
| Registers                                 | every writable register with its reset value, the control word, writes() in address order |
| Logic(registers=None, **values)           | blare_logic edge by edge; loop_enable=1 is mode 1 with start set |

blare/model_logic.py is a numba copy of the same logic for the model's long runs, line for line on integers, for the presets and open modes only, and refuses the sequencer mode. It holds the filter with its modulator, the lock detector, the medium-step tracker, the tracking trim and the fractional trim with its crossings, whose unit count is the state slot TRIM_UNITS and whose level is LEVEL_TRIM, set from the trim_level register. tests/logic/test_model_logic.py drives it and blare.logic with the same random words, and with levels near either end of the trim, and compares every output on every edge, the unit count and the level included.

Logic.edge(sign, samples, laps, done, phase=0, wrap=0) is one rising CKR edge, and Logic.reset() is the loop reset, which leaves the registers alone. The outputs are properties: enable, coarse, medium, fine, select, divider_reset_n, code, kind, capture_class, rail, lock, loss_of_lock, state, failure, g_measured, r_measured, kp, ki, offset, trimmed, trim_level, trim_units (the unit count driven after the edge, 0 to 6), trim_thermometer and counts, and read(address) gives the register port's read data. Register values are read at each edge, as the RTL's register port holds them between CKR edges. A cold start of 3000 edges around the test plant takes about 0.3 s. classify raises ValueError on an input outside its range, so a garbled capture is never classed.

## 12 Verification

The cocotb benches in tests/logic/ run under Icarus from pytest (`pytest tests/logic`), each in its own build folder. They check the RTL against blare/logic.py on every output every edge, and against known answers worked by hand. The sequencer cases close a simple plant (tests/logic/plant.py) around both: a DCO exponential in the coarse code with a 0.4 % medium step and a 1 MHz fine step, a divider that reads PH and the wrap count at the DCO edge nearest REF and restarts retimed to REF, and a TDC with a 2.5 ps LSB that saturates past raw 47 and latches past 160 ps. The table lists the benches.

| Bench                  | Cases                                                                                 |
|------------------------|---------------------------------------------------------------------------------------|
| bench_decode           | every valid raw code of both signs at three offsets, known answers, the end-of-lap words, each lap counter garbled where it is not read, DONE low, laps 3 to 6, the reset word, lap 7 with a front, words with two fronts, raw below the offset, offset sweep, 3000 random words, all 65536 toggle words and every 97th at each counter value, each against the copy |
| bench_filter           | first update of both signs, step responses, carry up and down with r, a proportional excursion that does not carry, alternating ±48 without chatter, hold with the modulator running, clipping at both ends of both banks, rail flag, preset hold, 1200 random codes, the modulator's sum over 2^16 edges equal to its input for three fractions, u driven to -479 and +543 for 40 edges leaving the rail on the first edge back, the held integrator plus a fractional offset of ±0.39 codes |
| bench_lock_detect      | lock after exactly LOCK_CYCLES, the count of 64, only valid captures counting, hold up to 24, loss on 25 of both signs, loss on one saturated capture, loss on 4 misses in 16, misses spread over 17 captures, the three registers, a skipped capture, clearing |
| bench_logic            | first capture ignored after reset and after each start, hold on none and every kind of corrupt capture, saturated captures driving the filter, saturating counters, lock registers, 4000 random edges against Logic with registers written through the port, mode and reset changed at random |
| bench_trim             | the dither's mean over 64 edges equal to the level at seven levels, both ends included; the first crossing from the presets raising the level with code 0 two LSB wide, holding it within two sixteenths at one LSB and lowering it at 0.4 LSB; a crossing at level 94 with code 0 1.8 LSB wide and at level 2 with 0.4 LSB wide stepping OFFSET down and up on the edge that moves the level back; every output against the copy on every edge |
| bench_sequencer        | normal start at N = 14, 16 and 18, a DCO 50 % fast with a divider that miscounts above 7.3 GHz, a 0.2 % search residue, 16 seeded divider phases after restart, target out of reach both ways, conversions never valid with the trim on (code 7) and off (code 3), an unknown PH code, no lock within the bound, carries with r 10 % low, 10 % high and right, alternating ±48 in the closed loop, cold starts from the reset value of the offset register against offset pulses of 3.5, 4.5, 9.5 and 10.5 LSB, a trim one code high stepped down before lock at offset pulses of 5.9 and 9.9 LSB, g within 10 % with code 0 two LSB wide at N = 14, 16 and 18, the offset followed in lock up by four windows, down and up again over a drift of the pulse, single runt codes changing nothing and four of one sign in a window of both signs stepping down, eight starts with random captures, PH codes and stops |
| bench_cosim            | no unknown output through reset, presets and class at their elements, 1.5-cycle latency with the first capture skipped, sensed element order, each class on its elements, 600 random captures against Logic, active-low reset element |
| bench_cosim_rail       | the RAIL element rising and falling with medium 0                                    |
| bench_cosim_start      | the loop closing loop_start edges after reset                                        |
| bench_cosim_sequencer  | the first search window read through the PH and WRAP elements                        |
| bench_captures         | every word of each tests/cases/tdc_captures_*.csv against the copy at offsets 0 and 6 |

The plant's TDC has an offset pulse of offset + offset_fraction LSB (5.5 by default, so code 0 is one LSB wide) and, for the tracking cases, 0.4 LSB rms of seeded noise. In the sequencer cases the plant's loop locks after 1172, 1222 and 1252 edges at N = 14, 16 and 18 (3.8 to 4.0 µs), with g within 4 % of the plant's value, and after 1201 to 1225 edges over the 16 divider phases, with g within 5.4 %. From the reset value of the offset register it locks after 1149 to 1232 edges with offset_used equal to the plant's offset at each of the four offset pulses. With offset pulses of 5.9 and 9.9 LSB the close step trims one code high, and the trim steps down in the g measurement at N = 18 and in acquisition at N = 14, with no repeated measurement. With the plant's DCO 50 % fast and a divider that counts every other edge above 7.3 GHz, no search trial reaches the limit and the loop locks at N = 14 and 18. These figures come from the plant of the tests, not from a model of the circuits.

Plusarg handling is tested by running the wrapper under vvp with good, missing and out-of-range values, and tests/logic/test_blare_logic.py gives known answers of the copy alone: the PH decode against the divider table at every S, the PH drive, the medium-step tracker, the close-step decode, the modulator's mean over 2^16 edges at five fractions and its clip, the close-step trim, its step down on one lower code before lock and the tracking trim, the close step's end on a code within 1 LSB, the g leading step to 16 LSB of either sign, its bound of 64 edges and a return as long, the register map and the reset values. test_g_from_readings_outside_code_zero closes the plant around the copy over eight divider phases at each ratio, with code 0 two LSB and 0.3 LSB wide, and holds every g within 10 %.

The reset bench (benches/reset/run.py, `make reset`) runs benches/reset/reset_test.sv in Icarus. In each of 16 rounds it holds both resets low while every other input of blare_logic and of the wrapper, the clocks included, takes unknown or random levels, releases them with known random inputs, and checks every output for an unknown or floating bit at release and after each of four CKR edges. It prints `unknown_outputs = N`, the number of the 29 outputs found unknown, and `cpu_s`, and it exits non-zero when Icarus fails or its summary is missing. A pytest case applies tests/logic/reset_planted_x.patch, which drops the reset value of the coarse register, to a copy of the RTL and checks that the bench finds coarse_code unknown.

Each of the planted slips below was caught by at least one bench when applied to a copy of the RTL: the carry decided on u (each direction), the first capture taken, the latched-ring word decoded as valid, no hold on none and corrupt, saturation not counted as loss, the class bits swapped in the output vector, counters that wrap, a fixed lock bound, the DONE rule off by one lap, raw equal to the offset classed corrupt, a rail flag of crossed ends, the ignored capture counted, LAP 7 as saturation, groups ORed, corrupt captures left out of the missed window, LAP 5 as saturation, RAIL driven by lock, Kp doubled, the decoder sign swapped, a loss window of 17 and the fine thermometer reversed. Those slips were planted before the registers and the sequencer were added, and have not been planted again since. Five slips planted in the new blocks were each caught by bench_logic or bench_sequencer: the jump of the medium-step tracker with its sign swapped, a trimmed offset one code high, a coarse search that keeps the first code that reads fast, the PH drive with its sign swapped, and a start synchroniser of one stage. Six slips planted in the modulator, the trim and the g measurement were each caught, with the number of failing cases: the modulator's carry dropped (bench_filter, 9), the fraction of a u below zero kept out of the accumulator (bench_filter, 1), the sign of the conversion that sets m counted (bench_sequencer, 6), a step down on four lower codes of one sign (bench_sequencer, 1, planted against the earlier rule that asked for both signs among the lower codes), the leading step towards zero (bench_sequencer, 8) and the close-step code not capped by the register plus 8 (bench_sequencer, 8).

## 13 Behavioural closed loop

benches/lock/loop_behavioural.sp closes the loop around the co-simulated logic before the transistor blocks exist. A Verilog stand-in, compiled by Verilator and loaded as a second d_cosim instance, holds a DCO whose frequency follows the codes (1 MHz a fine code, 20 MHz a medium code), the divide-by-N with its retiming and a TDC that converts the REF-to-FB interval with a 2.5 ps LSB and a 6.5 LSB offset pulse into SIGN, Q, LAP and DONE. Past full scale the stand-in gives LAP 3 with DONE low. REF and CKR come from PULSE sources in the deck. Every bit between the logic and the stand-in passes a dac_bridge to an analog node and an adc_bridge back, in the complemented polarity of the real deck.

`make loop_behavioural` runs it (benches/lock/loop_behavioural.py). The script compiles the stand-in, runs ngspice in build/work/logic/loop_behavioural/, reads the REF and FB crossings, prints the error, code and class of every cycle from the edge where the loop closes, and checks every code against the TDC transfer of the measured interval. It fails on any ngspice or wrapper error, a slip, a wrong code, a capture that is not valid, a loss of lock, or no lock at the end. The run starts 40 ps late from mid codes, with the DCO 0.4 MHz slow of 5 GHz, and lasts 480 ns (4 ps maximum step). The loop closes two cycles after reset, so its first error is 40.5 ps. The table gives the figures of one run (`make loop_behavioural`, behavioural stand-in around the RTL, not the transistor blocks) on the build with the fine-code modulator.

| Figure                                   | Value   |
|------------------------------------------|---------|
| first errors (cycles 0, 10, 20, 40)      | 40.5, 23.7, 9.9, -0.1 ps |
| last cycle outside 5 ps of the final mean| 29      |
| static error, last 32 cycles             | -1.22 ps |
| residual, last 32 cycles                 | 0.28 ps |
| codes that differ from the TDC transfer  | 0       |
| captures that are not valid              | 0       |
| slips                                    | 0       |
| lock asserted                            | cycle 82 |
| loss of lock                             | none    |
| run time, compile and ngspice            | 49 s    |

A pytest case runs the bench, checks every fine code against the Python filter fed with the observed codes, the first skipped, and checks the first errors against a Python model of the same loop. The noiseless run has no random jitter. Its residual is the dither of the fine code between 32 and 33 that the modulator gives, with codes of 0 and -1 at the TDC.

## 14 Limitations

The register port has no APB protocol logic of its own, since the APB block is a separate part. The wrap count input is tied off in the decks until the divider provides it, so the sequencer has run only around the test plant and the Python copy, not around the transistor divider or DCO. The divider of the plant drops edges above its limit in one simple way, and the model's divider will judge the searches at every corner. Kp g of the close step defaults to 0.04, twice the plan's 0.02. Over 36 plant cases (N = 14, 16 and 18, three residues, four divider phases) the two close steps took together at most 521 edges at 0.02 and 260 at 0.04, and lock came after at most 1401 and 1149 edges, with the binary coarse search of the first build. With the upward coarse search and 0.04, lock came after at most 1203 edges (3.85 µs), and with the close-step trim and the g leading step and return, the sequencer cases lock after at most 1252 edges (4.0 µs). The close step ends on 32 centred valid captures rather than 16 valid ones, the last within 1 LSB, for the reasons in section 4.3. The wrapper is tested under Icarus only. Under ngspice, d_cosim drops an output change that another change from the same instance follows within its delay parameter. The logic changes all its outputs in one Verilog time step, so it is not affected, but a stand-in must not emit clocks beside its own FB. Two Icarus instances cannot share one ngspice process, and a second d_cosim instance needs its own irreversible number.

The offset trim can land one code above the lowest raw code when that code occurs only within a small fraction of an LSB of zero (logic-trim-rare-lowest-code in doc/notes). Such a trim now steps down on the first lowest code that comes before lock (section 7.1). Around the test plant with offset pulses of 5.9, 5.95, 9.9 and 9.95 LSB all 96 starts lock without a repeated measurement, 32 of them after a step down, where 1 of the 48 starts at 5.9 and 9.9 LSB failed with code 4 before. A lowest code that never comes before lock still leaves the trim one code high, and the tracking trim then brings it down in lock. A first tracking rule stepped down only on lower codes of both signs, which the present TDC, with late and early offset pulses 0.8 to 1.2 LSB apart, gives from one side only, so such a trim never came down. The rule now asks for both signs among the window's conversions, which holds whenever the phase crosses zero, and four rare lower codes then bring the register down one code.

Around the logic bench's three plants from reset values, g reads within 9 % of the plants' fine-code gain at the locked codes (typical -6.5, +1.3 and +0.9 %, slow 0.0, -2.3 and -1.8 %, fast +2.3, -3.5 and +8.8 % at N = 14, 16 and 18, Blare logic bench, section 4). G counts in steps of 2, about 5 % at the fast corner's G of 38, and each of the four slopes is a difference of whole codes, so where the readings fall at the same place within a code their errors add, and g moves by a few per cent with the point where the leading step ends.

The transistor lock, settle and inlock decks run the presets mode, so they now run the fine-code modulator and the tracking trim. Runs of those decks made before it do not show either.
