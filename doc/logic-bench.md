# Blare logic bench

## 1 Design

The logic bench closes the loop logic around the plant of the edge-by-edge model and checks that the start-up sequence, the filter, the lock detector and the offset trim bring the loop to lock and keep it there. benches/logic/run.py builds blare_logic with cocotb under Icarus and under Verilator and runs every case of benches/logic/cases.py in each. Every CKR edge drives the RTL and blare.logic with the same TDC word, PH code and wrap count, and every output of the RTL must equal the copy's on every edge. The cases then judge the loop itself.

The script prints one line for each case and simulator, then `failures = N`, the number of failed cases with each simulator counted, `known_misses` and `cpu_s`. A case missing from the results file, or listed twice, has failed. A simulator or build that fails counts every one of its cases as failed, and the script then exits non-zero. The specification's limit for the row logic_bench is zero failed cases. The bench reads only the committed plant files and the RTL, so it simulates no corner of its own.

A case that fails on a design miss of the logic stays in and is listed in KNOWN_MISSES of run.py with the start of the failure message that it gives and the reason. It is printed as missed and counted in `known_misses`, not in `failures`. The same case failing with any other message, or passing, counts as a failure, so the list must follow the logic. Section 4 gives the misses, when there are any.

## 2 Plant

benches/logic/closed_loop.py repeats, one reference cycle for each CKR edge, the body of the model's own cold start (blare.model_loop.cold_start). Each cycle runs at the codes that the RTL drove on the edge that opened it, and the RTL registers the word of REF edge k on the next CKR edge and decodes it one edge later, so the codes move 1.5 reference cycles after the REF edge. The table gives the parts of the plant.

| Part    | Model                                                                                                    |
|---------|----------------------------------------------------------------------------------------------------------|
| DCO     | blare.model_loop.WholeDco: the coarse bank's period at medium 128 and fine 32, scaled by the period of the model's band for N at the codes and the corner temperature |
| Divider | counts DCO edges from a release retimed to the first DCO edge after REF, PH and the wrap count of the first DCO edge after REF, FB at every N-th edge, and above its top frequency of 7.3 GHz counts at 7.3 GHz, as the model's divider_top does |
| TDC     | blare.model_plant.tdc_raw on the fitted step, the offset pulse of each sign, the rounded tip and the arbiter's zero, turned into the toggle word and lap counter bits by blare.logic.word_for; a pulse past full scale gives DONE low. Each trim unit driven beyond the reset level of three lengthens both offset pulses by the fit's trim unit |
| Enable  | no DCO edge while EN is low, and the reset word (SIGN 1, every flop and counter at one, DONE 1) while the divider is held or no FB edge has come |

The plant of each corner is a file tests/cases/logic_plant_CORNER.json, written by `make plants`. The target runs benches/logic/fits.py, which characterises each corner in turn through `signoff sim benches/logic/plants.toml logic_plant`, one ngspice run at a time. That bench calls the model bench's own characterisation (the coarse bank at −40 °C, the bands of N = 14, 16 and 18 at −40, 25 and 125 °C, the TDC at −40 and 125 °C) and nothing else of it, and fits.py turns its fit file into the plant file, naming the commit that it ran on. The 7.3 GHz top is the fastest clock that the divider bench divides, at slow. The bench judges the cases at the corner temperature. The table lists the corners of the committed files.

| File                     | Characterised at               | Temperature |
|--------------------------|--------------------------------|-------------|
| logic_plant_typical.json | `--corner typical --at vdd=0.665` | 25 °C    |
| logic_plant_slow.json    | `--corner slow --at vdd=0.665`    | 125 °C   |
| logic_plant_fast.json    | `--corner fast --at vdd=0.735`    | −40 °C   |

The plant files carry no trim unit yet, so the plant takes 0.25 LSB, the design value, as the default of its trim_unit field, and the fitted offset pulses stand for the trim at its reset level of three units. A file that gives trim_unit overrides it. The plants must be made again whenever the DCO, the TDC or the model's characterisation changes. A plant's TDC has four columns for a sharp V near zero, or eight with the rounded tip and the band beside zero that the model now fits. The committed files were made on commit bee5eda, before the model fitted the rounded tip, in 414, 609 and 453 CPU-seconds at typical, slow and fast, and they must be made again on this build. Their TDC is the sharp V, with late and early offset pulses of 6.88 and 7.70 LSB at typical, 9.93 and 11.17 LSB at slow and 3.63 and 4.47 LSB at fast, so the lowest raw code of each corner occurs only within 0.12, 0.07 and 0.37 LSB of the arbiter's zero on the late side. The fit margin of that TDC was negative at −40 °C at every corner (−0.19, −0.29 and −0.59 LSB at typical, slow and fast) and at 125 °C at fast (−0.77 LSB), and the model's treatment of the rounded tip is open (Review of the self-calibrating loop, finding M2).

## 3 Cases

Each case below runs under both simulators. The table gives what each must show.

| Case                        | Runs                                                                                     | Must show |
|-----------------------------|------------------------------------------------------------------------------------------|-----------|
| cold_start_locks            | every corner at N = 14, 16 and 18, every register at its reset value but the mode, the start and N, then 300 locked cycles; every check is made and the case reports all that missed | lock with no failure and the normal order of states, with no repeated measurement; every search trial below the divider's 7.3 GHz and the medium search within 96 to 160; g within 10 % of the plant's g; r within 10 % of the plant's step at the medium code that the measurement stepped; in the tail, lock held, every capture valid and the error within 8 LSB |
| band_search_fails           | typical, N = 16, from reset values, the DCO scaled so that its fastest search codes run 10 % below the target (slow), its slowest 10 % above the target (fast), or its slowest 10 % above the divider's top frequency (beyond_top), where every trial is counted at the top | failed state with failure too_slow or too_fast, read through the status register, within the search's own bound of 871 edges; still failed with the DCO running 64 edges later; idle after start is cleared; for beyond_top, every search trial above the top |
| loss_of_lock_and_recovery   | typical, N = 16, locked from reset values, then a frequency step of 1.5 times the fine bank's span        | loss of lock with lock cleared within 16 edges; after a stop and a new start, lock again with the loss flag cleared and a clean locked tail |
| carry_with_wrong_r          | typical, N = 16, loop closed from the presets at fine 52 with r preset 10 % low or high, then a step of 6 fine codes downwards | exactly one carry up, no loss of lock, lock at the end, code within the loss bound, and r moved towards the plant's step by at most step_bound |
| offset_trim_in_lock         | typical, N = 16, loop closed from the presets with the offset register two codes below the smallest raw code of lock, 3,000 edges and then 1,024 more | lock held from its first edge; offset_used rising one code at a time, each step at least four 256-capture windows after lock or the step before, and ending on the smallest raw code of every locked capture, with the register keeping its written value; a raw code one below it classed corrupt and the code at it reading zero; offset_used unchanged over the four windows after that one runt code |
| trim_centres_code_zero      | every corner, N = 16, from reset values, then up to 12,000 edges until a crossing of code 0 moves the trim level by one sixteenth of a unit or less | code 0 within 0.75 to 1.25 LSB, found from the plant over 8 LSB in 0.001 LSB steps and weighted over the level's dither; lock held and the error within 8 LSB after lock |

## 4 Results

The bench was run with `.venv/bin/python benches/logic/run.py` on the committed plants, with the logic of the branch that added the toggle-word decoder and the fractional trim. Both simulators gave the same figures. No case failed and none is a known miss, and the run took 62.1 CPU-seconds, builds included. The figures come from the model fitted to the schematic block benches, not from transistors in the loop, and the plants still hold the TDC of their characterisation with a trim unit of 0.25 LSB assumed. The table gives the cold starts, with g and r against the plant's at the locked codes and the largest error of the 300-cycle locked tail.

| Corner  | N  | Edges to lock | Lock    | Coarse, medium | g read, plant | r read, plant | Tail error | Outcome |
|---------|----|---------------|---------|----------------|---------------|---------------|------------|---------|
| typical | 14 | 1401          | 4.48 µs | 19, 137        | 0.172, 0.184  | 21.45, 20.97  | 3.81 LSB   | passed |
| typical | 16 | 1370          | 4.38 µs | 22, 129        | 0.211, 0.208  | 21.19, 21.10  | 3.74 LSB   | passed |
| typical | 18 | 1275          | 4.08 µs | 24, 128        | 0.234, 0.232  | 20.80, 21.37  | 3.70 LSB   | passed |
| slow    | 14 | 1416          | 4.53 µs | 26, 137        | 0.219, 0.219  | 20.29, 20.59  | 3.31 LSB   | passed |
| slow    | 16 | 1314          | 4.20 µs | 28, 128        | 0.242, 0.248  | 20.52, 20.51  | 3.14 LSB   | passed |
| slow    | 18 | 1331          | 4.26 µs | 29, 132        | 0.273, 0.278  | 19.77, 20.42  | 3.12 LSB   | passed |
| fast    | 14 | 1267          | 4.05 µs | 2, 122         | 0.148, 0.145  | 22.11, 22.57  | 4.25 LSB   | passed |
| fast    | 16 | 1312          | 4.20 µs | 6, 138         | 0.164, 0.170  | 21.90, 22.05  | 4.31 LSB   | passed |
| fast    | 18 | 1292          | 4.13 µs | 10, 135        | 0.203, 0.187  | 23.69, 23.63  | 6.32 LSB   | passed |

Every start locked on the same edge as in the run before the crossings of code 0, so the first crossing, which starts when the lock count reaches 32, added no edges to the lock time. The crossings in the locked tail move the phase to about ±3 LSB, which raised the largest tail error from 0.58 to 3.38 LSB before to 3.12 to 6.32 LSB. The table gives code 0 at lock and once the trim level had settled.

| Corner  | Code 0 at lock | Code 0 settled | Edges after lock | Level, OFFSET | Largest error |
|---------|----------------|----------------|------------------|---------------|---------------|
| typical | 2.162 LSB      | 1.127 LSB      | 1671             | 76, 7         | 3.74 LSB      |
| slow    | 1.232 LSB      | 1.164 LSB      | 466              | 51, 10        | 3.40 LSB      |
| fast    | 3.290 LSB      | 1.116 LSB      | 2835             | 89, 4         | 4.35 LSB      |

The other cases at typical gave the figures below.

| Case                           | Figure                                                                       |
|--------------------------------|------------------------------------------------------------------------------|
| band_search_fails, slow        | DCO at 0.403 times its fit, too_slow after 655 edges, trials from 0.90 to 4.49 GHz |
| band_search_fails, fast        | DCO at 2.709 times its fit, too_fast after 499 edges, trials from 5.50 to 6.21 GHz |
| band_search_fails, beyond_top  | DCO at 3.955 times its fit, too_fast after 499 edges, trials from 8.03 to 9.07 GHz counted at 7.3 GHz |
| loss_of_lock_and_recovery      | step of 1.43 %, loss after 3 edges, lock 1380 edges after the new start at medium 124 against 129 |
| carry_with_wrong_r, 10 % low   | r preset 18.99 against the plant's 21.10, 19.99 after the carry, largest code 14 LSB |
| carry_with_wrong_r, 10 % high  | r preset 23.21 against 21.10, 22.29 after the carry, largest code 14 LSB      |
| offset_trim_in_lock            | register written 5, lock from edge 67, trim stepped to 6 at edge 1173, then held through one runt code |

## 5 Planted fault

tests/faults/logic_coarse_window.patch ends the coarse search window one CKR edge late in blare_sequencer.sv, so every coarse trial sums nine per-cycle readings against a target of eight. The RTL then leaves the copy on the first coarse trial. A pytest case applies the patch to a copy of rtl/ and checks that the bench reports failures under both simulators.

## 6 Limitations

The plant is noiseless, and the phase of a noiseless loop can park where the lowest raw code never comes, so the close-step trim is judged without the dither that the circuit's noise would add. The frequency steps of the loss and carry cases scale the whole DCO. Loss of lock is recovered by a new start of the sequencer, as the bring-up code is to do it, and the loop's own return to lock without a new start is not checked. The cold start at each corner uses one supply end only.
