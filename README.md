# Hutqal receiver slice

Hutqal is one data lane of a TMDS-style display input for a sink chip, in SKY130 at 1.8 V. It takes a 1.65 Gb/s NRZ lane from the pins to a 16-bit word at 103.125 MHz. Its two CTLE stages are set feed-forward from the loss of the forwarded 165 MHz clock, which travels in the same cable: a bottom-hold detector on the clock pins compares the received clock's low level with a reference made from the pins' own common mode and sets Vctrl. A half-rate loop-unrolled DFE with one tap and two 1:8 transistor deserialisers follow. Vctrl also feeds the filters of the other two data lanes.

The filter follows the clock-loss tracking equaliser of Kim, Kim, Shon and Kim, "A Continuous-time Equalizer adopting a Clock Loss Tracking Technique for Digital Display Interface" (Journal of the Institute of Electronics Engineers of Korea, 2008, sections II and III). The detector's reference differs from it, because it is ratiometric to the clock pins' common mode.

## Block diagram

```
 rxp/rxn --pad-- term --+-- ctle_stage(cal) -- ctle_stage --+-- dfe_slice even (ck0)   -- deser -- word[7:0]
                        |     ^   ^ dcoc         ^          +-- dfe_slice odd  (ck180) -- deser -- word[15:8]
                        |     |   +--<-- dcoc <--|---------(ctle_p/n, low-passed)
                        |     +---- vctrl -------+                 ^ thr_dac x4 (codes from the logic, step from iref)
 ckp/ckn --pad-- term --+-- bottom_hold --+-- vctrl_amp -- vctrl -- vctrl_load (two more lanes)
                        +-- ref_gen ------+
                        +-- ck_detect -- ck_present
 ck0/ck180 -- clk_buf -- slicers, deser, clk_div -- word_clk
 bias (constant gm) -- CTLE, detector, dcoc      iref (bandgap over res_high_po) -- thr_dac x4
```

A DC offset-cancellation loop (dcoc) integrates the slicer input and corrects it at stage 1's loads, so the slicers see the same DC level with stage 1 in cal and in operation and the trims cover both CTLE stages. The threshold DACs take their step from iref, a bandgap over a resistor of the DACs' own load type, so a step is a resistor ratio times a temperature-flat voltage, and iref's common-mode loop holds the DACs' outputs at the slicer input's common mode.

Each leaf block is one SPICE subcircuit in `blocks/`. The hierarchy files `rx_data_lane.sp`, `clk_lane.sp` and `hutqal_rx.sp` only instantiate leaf blocks and carry estimated wire capacitors.

The logic in `rtl/` (SystemVerilog, on the 103.125 MHz word clock) wakes the slice up when ck_present rises: detector preset, a fixed settling wait, an 8-bit trim search of the four slicers with stage 1 in cal, a wait for the offset-cancellation loop after cal is released, an h1 search on PRBS7, then link ready, with a cause in its status register for each way that wake-up can fail. `doc/datasheet.rst` gives the pins, registers and wake-up sequence.

![Wake-up of the logic against the model, one case of the logic bench](doc/plots/training_trace.png)

## Results

Every figure below was printed by the bench named beside it in one `signoff run signoff/hutqal.toml` (the CI run of a clean clone of commit 9d08e17, whose design is the one committed), at the corner given. The short cable's eye row is judged at ss only, so CI runs no tt or ff short bench. Transistor figures come from simulations in ngspice of the schematics (the kit's devices, res_high_po and cap_mim_m3_1, junction areas and estimated wire capacitance between blocks) with the slicer pair's extraction (Magic, capacitance only) in place of its schematic. Rows marked "extracted pair" simulate that extraction. Model figures come from the Python model fed with block simulations of the same corner in the same bench. Logic figures come from the RTL on Icarus against the model's bit-level form.

| Row | Limit | tt | ss | ff | Source | Bench |
|---|---|---|---|---|---|---|
| PRBS7 errors, 16 dB cable | 0 | 0 | 0 | 0 | schematic, extracted pair | lane |
| PRBS7 bits compared | at least 127 | 160 | 160 | 160 | schematic, extracted pair | lane |
| CTLE eye with h1 removed, 16 dB cable | at least 60 mV at ss | 264 mV | 283 mV | 233 mV | schematic, extracted pair | lane |
| Eye width at 60 mV / phase offset from the eye's centre | | 382 ps / -5 ps | 342 ps / -8 ps | 418 ps / +2 ps | schematic, extracted pair | lane |
| Energy per bit | at most 25 pJ at tt | 17.2 pJ | 15.2 pJ | 20.1 pJ | schematic, extracted pair | lane |
| Vctrl deviation while bits are compared | at most 5 % | 0.24 % | 0.24 % | 0.26 % | schematic, extracted pair | lane |
| Wake-up to link ready at the corner | at most 20 us | 13.4 us | 13.4 us | 13.8 us | logic on the corner's model | lane |
| h1 trained (DAC codes of 3.2 mV) against the model's h1 | | -8 against -19.8 mV | -5 against -6.3 mV | -8 against -21.9 mV | logic on the corner's model | lane |
| Model eye at the lane's phase, h1 and bits | | 284 mV | 309 mV | 237 mV | model | lane |
| Model against transistor eye | at most 20 % | 7.7 % | 9.1 % | 1.7 % | model and schematic, extracted pair | lane |
| Model eye with h1 removed, 16 dB cable | at least 60 mV at ss | 280 mV | 300 mV | 240 mV | model | model |
| Model eye with h1 removed, 16 dB cable, from the front end alone | at least 60 mV at ss | not run | 300 mV | not run | model | model_eye |
| 18 dB cable, worst-case eye (stretch) | open at ss | 215 mV | 220 mV | 171 mV | model | model |
| Margin at 1e-12, estimate (stretch) | at least 30 mV | 228 mV | 145 mV | 202 mV | model | model |
| Model eye with h1 removed, 4 dB cable | | 290 mV | 342 mV | 265 mV | model | model |
| Margin at 1e-12, estimate, 4 dB cable | | 239 mV | 190 mV | 224 mV | model | model |
| Shift of the data after tokens of 6 ones in 10, 16 / 4 dB cable | | -32.4 / -36.2 mV | -37.1 / -40.9 mV | -29.3 / -32.8 mV | model | model |
| Margin at 1e-12 with that shift, 16 / 4 dB cable | | 164 / 167 mV | 71 / 108 mV | 144 / 159 mV | model | model |
| CTLE output noise to 5 GHz (in the margin) | | 0.95 mV rms | 1.07 mV rms | 0.87 mV rms | schematic .noise | model |
| Peaking less cable loss, 4 / 10 / 16 dB | within 3 dB | +0.23 / +0.53 / +0.38 dB | +0.44 / +0.41 / +0.04 dB | +0.63 / +0.50 / -0.36 dB | schematic | detector |
| CTLE boost at full Vctrl, 825 MHz over 25.8 MHz | at least 18 dB | 20.9 dB | 20.5 dB | 20.5 dB | schematic | ctle_boost |
| Peaking less cable loss under mismatch, 4 samples on 4 and 16 dB | within 3 dB | -1.63 to +1.12 dB | | | schematic | detector |
| CTLE eye with h1 removed, 4 dB cable, Vctrl from the detector | at least 150 mV at ss | not run | 318 mV | not run | schematic, extracted pair | short |
| Vctrl settling after preset, worst cable | at most 2 us | 0.96 us | 1.43 us | 0.64 us | schematic | detector |
| Hold node below vdd, worst cable | at least 0.3 V | 0.52 V | 0.57 V | 0.48 V | schematic | detector |
| Bias core / iref current at the end of supply ramps from 0 V (1 us and 1 ms, then 20 us held) against the operating point, worst of 1.71 and 1.89 V at 0 and 85 C | at most 1 % / 1 % | 0.0029 / 0.0001 % | 0.0035 % / under 0.0001 % | 0.0038 % / under 0.0001 % | schematic, extracted pair | startup |
| Bias start-up device's gate at the end of those ramps against the operating point | at most 10 mV | 0.025 mV | 0.091 mV | 0.011 mV | schematic, extracted pair | startup |
| Logic bench | 0 failures | 0 failures in 27 cases, slowest ready 14.4 us | | | logic on stored pulses | logic |
| Outputs unknown after reset | 0 | 0 | | | Icarus | reset |
| Worst setup / hold slack with a 5 % derate | at least 0 | slow +0.24 / +0.55 ns, fast +4.41 / +0.16 ns | | | routed netlist, sky130hd | flow |
| Detailed-route and antenna violations | 0 | 0 and 0 | | | stock OpenROAD flow | flow |
| Worst slicer offset after the trim search, released at full boost with the dcoc loop settled, 30 samples | at most 10 mV | 0.21 to 1.88 mV | | | schematic, extracted pair | offset |
| Worst slicer offset with the trim made at 0 C and used at 85 C, and the reverse, 3 samples | at most 10 mV | 1.19 to 4.73 mV | | | schematic, extracted pair | offset_temperature |
| Worst slicer offset before trim, same samples (stretch) | | 6.8 to 27.9 mV | | | schematic, extracted pair | offset |
| dcoc residual after cal release with a 3 sigma stage 1 offset / settling to 1 mV / closed-loop corner | at most 1 mV / 3 us / 150 to 1000 kHz | 0.011 mV / 1.04 us / 338 kHz | 0.011 mV / 1.43 us / 268 kHz | 0.011 mV / 0.69 us / 460 kHz | schematic | dcoc_tran |
| DAC step / its change from 0 to 85 C / reach / common mode against the slicer input | 3.0 to 3.5 mV / 3 % / 365 mV / 15 mV | 3.24 mV / 0.21 % / 411 mV / -10.5 mV | 3.23 mV / 0.19 % / 410 mV / +7.9 mV | 3.25 mV / 0.23 % / 413 mV / -10.6 mV | schematic | thr_dac_dc |
| DAC step error within 48 codes of zero, 30 samples / step from code -1 to 0 | at most 0.5 LSB | 0.04 to 0.30 LSB / 0.77 to 1.30 LSB | | | schematic | thr_dac_codes |

The margin assumes the 10 mV offset_trimmed limit (the offset bench's worst sample is 1.88 mV), 2 ps rms of clock jitter, the measured slicer sensitivity (8.2, 59.1 and 3.6 mV, the overdrive at which the extracted slicer decides within 350 ps) and the CTLE noise above, taken to 7.03 sigma. It is an estimate from the model and proves no error rate. The lane's 160 compared bits are a short run and prove no low error rate either.

The shift rows budget a display link's blanking period. Its control tokens carry 4 or 6 ones in 10, the dcoc loop settles on their mean, and the data resume that far off the threshold until the loop has settled again (about 1.4 us). In `make blanking` (outside CI, recorded in `doc/runs/blanking.txt`) the lane after six tokens of 6 ones in 10 made no error in 188 and 172 compared bits on the 16 and 4 dB cables at tt and ss, with its eye centre 29 to 41 mV below the threshold, within 6 mV of the model's shift. The loop is left running in operation, and `doc/datasheet.rst` (DC content and blanking) gives the DC content that the slice tolerates.

On the 4 dB cable the whole lane (`make lane-short`, outside CI, recorded in `doc/runs/lane_short.txt`) also made no error in 160 bits at tt, ss and ff, with eyes of 274, 321 and 243 mV, wake-up in 13.8 us and 17.1 pJ per bit at tt. Its model eye lies 5.1, 7.0 and 8.0 % above the transistor eye at tt, ss and ff, within the 20 % held on the long cable, since the short cable's pulse is now fitted at full swing like the long cable's. `make sweep` runs the cable from 4 to 18 dB, and `doc/datasheet.rst` gives both cables at every corner, the supply split and the sweep.

The lane bench settles the detector on the 16 dB cable, measures the front end, noise, DAC step, clock delay and slicers at the corner, and builds the model's pulse response and sampling phase from them. The logic then trains on Icarus against that model (no slicer offset, since the lane deck has no mismatch) and the codes it finds are written into the whole transistor deck, which carries 400 bits of PRBS7 through both cables. The data cable is the cable model's ladder. The clock cable is a vector fit of the same ladder (order 34, behind the same T line), which settles Vctrl within 0.8 mV and sets the peaking within 0.04 dB of the ladder on the 4, 10 and 16 dB cables at tt, ss and ff at a fraction of its cost (`make clock-cable`, doc/runs/clock_cable.txt). Each settling run of the detector stops at the first check from 3 us past preset release on at which Vctrl has held within 1 % of its final value for 1 us. The model's eye is compared with the transistor eye at the phase where the slicers really sampled, with the h1 that the DFE applied, over the same compared bits.

At tt the 28.2 mW of vdd splits into 17.2 mW of data-pin termination (10 mA average from the transmitter) and 11.0 mW of circuits, and a third of vdd_det adds 0.12 mW. The clock-pin termination (17.2 mW on vdd_ckterm) is reported and not counted. The four threshold DACs draw 183 uA each at tt with a quarter of iref (thr_dac_dc), 1.32 mW in all, 0.68 mW more than the earlier 0.1 uA units. The block split in `doc/datasheet.rst` comes from `make power-split`, which predates them.

The offset bench trims the four slicers with the logic's search and stage 1 in cal, releases cal at full boost, lets the dcoc loop settle and finds each slicer's flip by a step at the pins taken just after the DC point, before the loop can move. It prints stage 1's live and cal-only terms, which the loop now takes out, with the loop's bias shorted by the bench. A second bench (offset_temperature) makes the trim at 0 C and uses it at 85 C, and the reverse, on three samples of its own. The data-leak run of the same search on PRBS7 (`make offset-leak`, doc/runs/offset_leak.txt) moves no trim at either boost.

The logic goes through the stock OpenROAD flow for sky130hd (`make routed`, which `make test` starts beside the sign-off runs, and bench flow, which times the route): routed with no detailed-route or antenna violation, and with +0.24 ns of setup and +0.55 ns of hold slack at the slow corner and +4.41 ns and +0.16 ns at the fast corner, under a 5 % derate. It holds 3064 standard cells (27700 um2) at 35 % utilisation.

Rows not met stand in `signoff/pending`: the drawn pair's clock-to-dout delay and the CI time. The findings of the design reviews that are not built yet stand there too (review_t3 to review_q5).

### Slicer pair layout

![dfe_slice as drawn by layout/dfe_slice.tcl](doc/plots/layout_dfe_slice.png)

The loop-unrolled slicer pair is drawn by `layout/dfe_slice.tcl` from the kit's device generators (`make layout`, 30.8 x 18.4 um). Each slicer's input and threshold pairs form one common-centroid row with dummies at its ends, slicer B mirrors slicer A, and each slicer is symmetric about its own axis. `signoff/dfe_slice.toml` signs it off alone: DRC in the kit's KLayout deck and Magic's full rules, LVS against `blocks/dfe_slice.sp`, and the trimmed offset of two placed pairs. The figures below come from the extraction (Magic, capacitance only).

| Row | Limit | tt | ss | ff | Source | Bench |
|---|---|---|---|---|---|---|
| Worst offset after the trim search, 30 samples | at most 10 mV | 1.1 to 4.9 mV | | | extracted | slicer_offset |
| Worst offset before trim, same samples | | 5.6 to 43.4 mV | | | extracted | slicer_offset |
| Clock to dout at 5 mV overdrive | at most 500 ps | 566 ps | 725 ps | 429 ps | extracted | slicer_tran |
| DFE errors on 56 bits of PRBS7 with 60 mV of h1 | 0 | 0 | 0 | 0 | extracted | slicer_tran |

The drawn pair is 1.5 to 2.4 times slower than its schematic, because the NOR outputs and the select latch carry long wires, so it misses the clock-to-dout row at tt and ss after three drawings aimed at it (row slicer_timing, in `signoff/pending`). The lane carries its data all the same, since the data reach the slicers with far more than 5 mV of overdrive. The slicer_offset figures come from the same CI run. Its trim search steps 3.2 mV, as the DAC does, with the thresholds half a step low during the search, as the DAC sits in cal.

### CPU time

`make test` ends with a CPU table (`benches/cpu_time.py`). Each command bench prints its own CPU time as cpu_s, its process and every child that it waited for, and GNU time measures each whole sign-off run and the route of the logic. The decks that signoff runs itself print no CPU time, so they fall in the rest, which is the whole run's CPU time less what the benches printed. The figures below are from that table in the clean-clone CI run of commit 9d08e17 on 8 cores, with the machine to itself.

| Run | Runs | CPU minutes a run | CPU minutes in all |
|---|---|---|---|
| offset | 30 samples | 2.1 to 3.4 | 76.7 |
| slicer_offset (`signoff/dfe_slice.toml`) | 30 samples | 1.0 to 1.5 | 35.7 |
| lane | 3 corners | 9.5 to 11.0 | 31.2 |
| detector, nominal and mismatch | 3 corners x 3 cables, 4 samples x 2 cables | 0.3 to 1.9 | 17.7 |
| model | 3 corners | 4.2 to 4.8 | 13.5 |
| word_halves | 3 corners | 4.1 to 4.3 | 12.7 |
| offset_temperature | 3 samples | 3.4 to 4.5 | 12.1 |
| route of the logic (`make routed`, OpenROAD on 2 threads) | 1 | 9.3 | 9.3 |
| startup | 3 corners | 2.3 | 6.9 |
| short | ss | 2.6 | 2.6 |
| model_eye and the CTLE fault on its row | ss, twice | 0.1 and 0.6 | 0.7 |
| logic, reset, flow (timing of the route), and the logic fault | 1 each | under 0.7 | 1.4 |
| rest: slicer_tran, deser_tran, ck_detect_tran, ctle_dc, ctle_boost, dcoc_tran, thr_dac_dc and vctrl_amp_dc at 3 corners each, thr_dac_codes on 30 samples, the CTLE fault on ctle_boost and the DAC fault (3 corners each), DRC, LVS, extraction and signoff itself | | | 23.1 |
| all | | | 243.5 |

The CI run took 32.8 minutes and 243.5 CPU minutes, against the 30 minutes and about 220 CPU minutes that we aim at (pending ci_time). The rows of `signoff/hutqal.toml` took 32.2 minutes of wall time and the drawn pair's configuration 17.7. The run of commit 1e72df9 took 32.1 minutes and 228.6 CPU minutes, before the power-up bench (6.9 CPU minutes), and the run of commit d554ef9 45.6 and 332.3. The offset benches took 76.7, 35.7 and 12.1 CPU minutes against 65.0, 32.1 and 9.9 in the run of 1e72df9, and the lane 31.2 against 31.4. The detector's settling, the long cable's front end and its PRBS7 run are simulated once a corner and shared by the benches of a sign-off run (the first bench to need one pays for it, so the lane and detector carry the model's settles), the lane's PRBS run idles through little of the cable's delay, and the drawn pair's trim search stops once its majority is fixed (design notes, CI time). The model benches start only when the offset bench's 30 samples are done, and the planted faults run after every row. `make test` now runs pytest beside the sign-off runs. The data-leak run of the offset bench, the sweep, the short cable's lane, the blanking runs and the supply split run outside CI.

## Running it

The project needs these tools on the PATH: `signoff` (the sign-off command of this machine), `ngspice`, `iverilog` (Icarus Verilog 13), `verilator`, `yosys`, `openroad`, `magic`, `make`, `flock` and GNU `time` (`/usr/bin/time`, which measures each sign-off run for the CPU table), Python 3.11 with its venv module, the SKY130 kit under `$PDK_ROOT` and the stock OpenROAD flow under `$FLOW_HOME`. The Makefile builds its own Python environment in `build/venv` from `requirements.txt` (numpy, scipy, scikit-rf, matplotlib, pytest, cocotb) before any target that runs Python.

| Command | What it does |
|---|---|
| `make lane` | Draws the slicer pair, then runs the whole lane at tt on its extraction and prints its figures (`signoff sim signoff/hutqal.toml lane --corner tt`), about 7 minutes on a fresh clone with an empty HOME, the Python environment and the layout included (6.7 minutes for commit 194086d with the machine to itself, every tt row met). |
| `make test` | Runs the tests: pytest beside `signoff run` on each configuration in `signoff/`. |

Only `SIGNOFF PASS` on the last line of `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, which lists each row not yet met with its best figure and each part not yet built.

Other targets:

| Command | What it does |
|---|---|
| `make model`, `make detector`, `make short`, `make logic`, `make flow` | one bench (`CORNER=ss` picks the corner of the transistor benches; `make flow` first routes the logic with `make routed` when its sources have changed) |
| `make lint` | Verilator's lint on the RTL |
| `make sweep` | the cable from 4 to 18 dB at tt, ss and ff (detector and model) and the whole lane at 4, 10, 16 and 18 dB at tt, recorded in `doc/runs/sweep_*.txt` with `doc/plots/sweep.png`, about 45 minutes on 4 cores |
| `make datasheet-runs` | the lane on the 4 dB cable (`make lane-short`) and the supply split on both cables (`make power-split`) at tt, ss and ff, recorded in `doc/runs/` |
| `make blanking` | the whole lane after six control tokens of 6 ones in 10 on the 16 and 4 dB cables at tt and ss, recorded in `doc/runs/blanking.txt`, about 16 minutes on 4 cores |
| `make detector-swing`, `make crossed`, `make offset-leak` | the detector at 18 and 22 mA of clock source, the block benches at crossed corners and the offset bench's data-leak run, recorded in `doc/runs/` |
| `make startup-dip` | the power-up bench with a 30 us drop of the supply to 0 V as well, at sf, fs and the slow and fast processes with their passives, recorded in `doc/runs/startup_dip.txt`, about 5 minutes on 4 cores |
| `make clock-cable`, `make offset-decisions` | the detector bench with the clock lane's fitted cable against its ladder on the 4, 10 and 16 dB cables at tt, ss and ff, and the offset bench's first five samples with its short and its reference decisions, recorded in `doc/runs/` |
| `make layout`, `make layout-plot` | draws the pair into `build/layout/` (Magic) and redraws its picture |
| `make plots` | redraws the plots from the runs of `make lane`, `make lane-short` and `make logic` |

These runs are not part of CI. Their records keep every command with its exit status, failures included.

## Layout of the repository

| Folder | Contents |
|---|---|
| blocks/ | leaf blocks and hierarchy files |
| benches/ | decks, sources, bench scripts |
| model/ | cable model, front-end link, peak-distortion analysis, margin budget, bit-level model and measurement code |
| rtl/ | wake-up sequencer, PRBS7 generator and checker, register block |
| verif/ | cocotb bench of the logic against the model, Icarus reset test |
| flow/ | the logic through the stock OpenROAD flow |
| signoff/ | configuration, the locked limits copies, pending list |
| doc/ | datasheet, design review, design notes, plots, recorded runs |
| tests/ | pytest, with cases/ and faults/ |
