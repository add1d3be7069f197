Design review
=============

The plan was reviewed against the specification before design work, with concrete cases worked through it. Findings R1 to R13 come from the first review of the plan, findings S1 to S4 from a second one, L1 to L5 from the review of the first lane, P1 to P4 from the review of the revised plan, T1 to T9 from the review of the trained lane and Q1 to Q5 from the review of the plan after it. Each row gives the failing case, its severity, the fix in the design and the test or run that covers it, with its state in the current design. A state names the run that gave it. Runs that have not been made yet are listed as open, and their rows stand in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, state
   * - R1
     - A diode from a clock pin low level of 1.2 to 1.55 V puts the hold node above vdd at ff on the 16 dB cable, so the hold rests on its bleed and Vctrl no longer follows the cable.
     - fatal
     - Matched level shift of both clock pins ahead of the hold diodes and in the reference path.
     - Detector bench prints ``vbh_headroom_v``. Met on the schematic in the CI run: the hold sits 0.48 V below vdd at ff on the 16 dB cable, 0.57 V at ss and 0.52 V at tt, and it rises monotonically over 4, 10 and 16 dB at all three corners (row hold_headroom).
   * - R2
     - A reference made from ibias and res_high_po cannot follow the pin swing, which moves with the termination corner, so the 4 dB cable reads about 12 dB at ff.
     - fatal
     - Ratiometric reference from the clock pins' low-passed common mode, less a res_high_po fraction of (vdd minus common mode).
     - Detector bench over 3 corners and 3 cables, and a recorded tt run with the source at 18 and 22 mA (``make detector-swing``). Met on the schematic in the CI run: peaking less cable loss lies between -0.29 and +0.70 dB over 3 corners and 3 cables (row peaking), with +0.63, +0.45 and +0.11 dB at ss and +0.70, +0.51 and -0.29 dB at ff. With the clock source at 18 and 22 mA at tt (``make detector-swing``, recorded in doc/runs), the error is -1.10 and +0.92 dB on the 16 dB cable and +0.22 and +0.05 dB on the 4 dB cable.
   * - R3
     - An NMOS-input Vctrl amplifier cannot pull Vctrl low enough at ss, so the 4 dB cable gets several dB of extra boost.
     - serious
     - vctrl_amp has an output stage that covers the whole Vctrl range.
     - DC sweep ``benches/vctrl_amp_dc.sp``. Met on the schematic in the CI run: vctrl_amp drives 0.15 to 0.18 V at the bottom and 1.48 to 1.63 V at the top over the corners (1.48 V at ss), beyond the CTLE's 0.4 to 1.3 V (rows vctrl_floor and vctrl_ceiling). The 4 dB peaking row is met at every corner.
   * - R4
     - A switch across the slicer inputs leaves about a fifth of the PRBS7 on them, so each step of the trim search is decided by data.
     - serious
     - No switch at the slicers. In cal the signal current is steered into a dummy pair that keeps the load current (moved to stage 1 by S2).
     - Data-leak run of the offset bench (``make offset-leak``, recorded in doc/runs), nominal at tt on the extracted slicer pair with the schematic front end. The logic's full search, 16 words a step, runs with stage 1 in cal and PRBS7 at the pins and again on a balanced input, at Vctrl 0.4 and 1.3 V. Met with the dcoc loop, the 3.2 mV DAC on iref and its half step in cal: no trim moves at either boost (row offset_leak_move, 0 codes, doc/runs/offset_leak.txt), and every slicer ends at code 1 on both inputs. The data leave 4.6 and 12.1 mV at the slicer input at the sampling edges. Each run took about 28 CPU minutes. Before these, the search missed by one code at full boost, where the balanced search ended both group b slicers at code 0 and the search on PRBS7 kept code 1 with 71 and 67 ones of 128 decisions.
   * - R5
     - Stage 1 without degeneration clips long PRBS7 runs, so the lane no longer matches the linear pulse response.
     - serious
     - Stage 1 degenerated with res_high_po. Pulse responses taken with small pulses about a balanced source.
     - DC transfer sweep ``benches/ctle_dc.sp``. Met on the schematic in the CI run: stage 1 compresses by 0.44, 0.41 and 0.32 dB at tt, ss and ff (row stage1_compression). The model's pulse comes from the .ac response of the front end at the settled Vctrl, and the model's eye lies within 1.1 to 3.3 % of the transistor lane's at tt, ss and ff (row model_match). On the 4 dB cable the stages still limit at the CTLE output, where Vctrl is low and M3,4 carry little current, and the model's eye lies 22 to 29 % above the transistor eye at tt, ss and ff (make lane-short, doc/runs/lane_short.txt). Open for the short cable (pending model_short_cable). The short cable's eye row, judged on transistors, is met (bench short).
   * - R6
     - The logic cannot tell that the clock is missing or gone.
     - serious
     - ck_present from ck_detect, time-outs and restart in the sequencer.
     - cocotb cases and ck_detect runs at ss and ff. Met: the logic bench (``benches/logic.py``, RTL on Icarus against the bit-level model) stays in WAIT with no time-out when the clock never appears, and after a cable pulled at link ready and plugged back it drops link ready and reaches READY again 9.5 us after the clock returns. Both cables reach READY. ``benches/ck_detect_tran.sp`` runs at tt, ss and ff (S1).
   * - R7
     - A 7-bit DAC wraps when trim plus h1 overflows.
     - serious
     - 8-bit signed DAC with a 2.5 mV LSB, overflow checked by the logic.
     - cocotb offset cases. Met in the logic bench: offsets of plus or minus 60, 75 and 100 mV on every slicer reach READY with each trim within one step of its offset, 230 mV on each slicer in turn ends in FAIL with the trim-range cause, 340 mV rails the search (trim-rail cause), and a trim of +68 with a large h1 ends in the overflow cause with no code written outside -128 to 127 at any clock. thr_dac is an 8-bit signed DAC with a 2.1 to 2.7 mV step over the corners (row dac_lsb).
   * - R8
     - An h1 search judged over 64 bits accepts codes outside the true window.
     - serious
     - Coarse sweep, then each edge confirmed over 16 words.
     - cocotb case that errs only on the run of seven ones. Met in the logic bench: the trained h1 is 14 codes against a window of -9 to 35 (centre 13), with no error over 64 words. With the 16-word confirmation planted down to one word (the logic fault), the same case trains 9 and fails.
   * - R9
     - A lane run that starts from a DC point with the clock source unbalanced pulls the hold low for the whole cable delay.
     - serious
     - Balanced clock source before its first edge. The lane bench fails if Vctrl leaves 5 % of its settled level while bits are compared.
     - Lane bench prints ``vctrl_deviation_pct`` and exits non-zero above 5 %. Met on the schematic in the CI run: Vctrl stays within 3.0, 2.4 and 3.5 % of its settled level at tt, ss and ff. The hold starts lower by the bleed's drift over the cable's delay, because the balanced pins alone let the bleed lift it by about 11 mV before the clock arrives.
   * - R10
     - The clock-pin termination drew its current from vdd, which the energy figure reads.
     - serious
     - Separate vdd_ckterm pin, reported apart. Bench source on its own supply.
     - ``tests/test_energy.py`` on a deck with known resistors on each supply, and the lane bench's supply powers. Met: the pytest passes on the resistor deck, and the lane bench prints 16.2 pJ/bit at tt in the CI run with vdd_ckterm (17.2 mW) reported apart.
   * - R11
     - A 66 mV transistor eye passes eye_long while a model eye of 53 mV fails model_eye_long.
     - serious
     - Design target of 80 mV at ss for the long-cable eye.
     - Lane and model benches at ss. Met: in the CI run the transistor eye at ss is 281 mV against the 80 mV target, the model's eye at its own phase is 327 mV, and at the lane's phase, h1 and bits the model gives 278 mV, 1.1 % from the transistors (rows eye_long, model_eye_long, model_match).
   * - R12
     - The noise budget counted 1 mV rms where the CTLE gives about 3 mV rms.
     - serious
     - The model takes its noise from a .noise run at the corner.
     - .noise of both stages at ss. Met in the model bench: the CTLE output noise at the long-cable Vctrl, integrated to 5 GHz, is 1.11 mV rms at ss (0.98 at tt, 0.89 at ff, CI run), printed beside margin_mv (283 mV, an estimate).
   * - R13
     - 300 simulated bits leave fewer than 127 compared bits behind 100 to 125 ns of cable delay.
     - serious
     - The lane bench sets its bit count from the channel model's delay.
     - ``tests/test_energy.py`` (bit count against delay) and the lane bench's ``bits``. Met: the bit count is 400 for the 117 ns delay of the 16 dB cable, leaving 160 compared bits at every corner in the CI run, and the pytest checks the count against delay.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, state
   * - S1
     - ck_present taken from the held level falls at preset, so wake-up parks in FAIL, and a pulled cable is seen only after more than 2 us.
     - serious
     - ck_detect has its own activity detector on ckp and ckn, independent of vbh and preset.
     - ``benches/ck_detect_tran.sp`` through preset, a parked clock and a pulled cable. Met on the schematic at tt, ss and ff: ck_present rises within 19 ns, stays at vdd through preset, and falls within 106 ns of a parked clock and 239 ns of a pulled cable (rows ck_present_*).
   * - S2
     - With stage 2's signal steered into its dummy pair in cal, the trim cancels the dummy pair's offset, which is absent in operation.
     - serious
     - Stage 1 steers its signal current into its dummy pair in cal. Stage 2's live pairs keep conducting with equal inputs, so the trim covers the offsets that exist in operation.
     - Offset bench (``benches/offset.py``), 30 fixed-seed samples at tt on the extracted slicer pair with the schematic front end (``signoff sim`` run offset_30). Each sample trims with stage 1 in cal, releases cal at full boost and finds each slicer's flip with a balanced input. That run gave 0.12 to 10.33 mV, with 29 of 30 samples within 10 mV (see P1). With the dcoc loop of T1, the bench releases cal at full boost, lets the loop settle and steps the pins just after the DC point to find each flip: in the clean-clone CI run of commit a3b36c4 the residual is 0.17 to 3.61 mV in 30 samples (row offset_trimmed, met) and the raw offset 8.2 to 52.4 mV (row offset_raw).
   * - S3
     - A clock dropout during wake-up parks the sequencer in FAIL after the clock returns.
     - serious
     - Return to WAIT whenever ck_present falls, from every later state, with the cause kept readable.
     - cocotb cases dropping the clock in each wake-up step. Met in the logic bench: a clock dropped in PRESET, SETTLE, CAL and H1 sends the sequencer to WAIT with the clock-lost cause, and it reaches READY 9.1 to 9.9 us after the clock returns.
   * - S4
     - A 3-sigma detector mismatch can use up the whole peaking window, and no bench simulates it.
     - serious
     - A fixed-seed mismatch run of the detector bench at 4 and 16 dB, held to plus or minus 3 dB in a row of the project's own.
     - Detector mismatch run. Confirmed on the first cut, where 4 of the 8 samples lay outside 3 dB, the worst at -5.44 dB. Met on the schematic after the fix of L2: in the CI run every sample lies between -1.60 and +0.79 dB (row peaking_mismatch).

Review of the first lane
------------------------

The landed lane was reviewed as a netlist and from the waveforms of one CI run at tt, ss and ff.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, state
   * - L1
     - The sampling phase was the pulse peak, about 75 ps early of the eye's centre, so early clock error ate the margin three times faster than late error.
     - serious
     - The model chooses the phase on a bathtub of its 1e-12 margin under the measured noise and a stated 2 ps rms of jitter, and the lane samples there less the clock buffers' delay measured at the corner.
     - The model and lane benches print ``eye_width_60_ps`` and ``phase_offset_ps``. The lane re-samples its own recorded CTLE output at shifted instants. Met on the schematic in the CI run: the lane's sampling phase lies +10, +5 and +14 ps from its eye's centre at tt, ss and ff, with an eye width of 383, 345 and 421 ps at 60 mV. The model's own phase lies -4.6, -0.4 and +11.5 ps from its centre, with 393, 347 and 433 ps.
   * - L2
     - Under fixed-seed mismatch 4 of 8 detector samples missed the plus or minus 3 dB peaking window, the worst by 5.44 dB.
     - serious
     - A DC bench (``detector_offsets``) moves one device at a time by its mismatch sigma and reads Vctrl. The tails and output mirrors of vctrl_amp, ref_gen's reference amplifier and the CTLE's Vctrl steering copied 20 uA against a signal current of a few uA. vctrl_amp's degeneration was halved and those groups were sized up, with no change of current or nominal gain. The contribution table is in the design notes.
     - Row peaking_mismatch, 4 fixed-seed samples at tt on the 4 and 16 dB cables. Met on the schematic in the CI run on the second recorded attempt: +0.10, -1.24, +0.79, -1.60 dB on the 4 dB cable and +0.72, -0.69, +0.13, -0.75 dB on the 16 dB cable. The predicted 3 sigma fell from 10.2 and 7.5 dB to 3.8 and 2.7 dB.
   * - L3
     - The oldest bit of a word landed in word[8] and not in word[0].
     - serious
     - The deserialisers' first sync flop samples word_ck on the falling edge of its own clock, so the ck180 deserialiser loads one UI after the ck0 one, after its own next shift. word[7:0] stays with the ck0 slicers.
     - ``deser_tran`` checks 10 words bit by bit with word[0] oldest, and the lane compares in the order word[0], word[8], word[1] and so on. Met on the schematic: no word error in ``deser_tran`` at tt, ss and ff, and no bit error in the lane at any corner (CI run). At ss sync1's input settles 303 ps before its clock, and the load falls 885 ps after a shift and 322 ps before the next. With the old load timing at tt, ``deser_tran`` finds 10 of 10 words wrong.
   * - L4
     - On a fresh clone ``make lane`` stopped with "No module named 'scipy'", because only CI built the Python environment.
     - serious
     - The Makefile builds ``build/venv`` from ``requirements.txt`` as a prerequisite of every target that runs Python, puts it first on PATH for the benches, and CI calls ``make test``.
     - ``make lane`` and ``make test`` on a fresh clone with an empty HOME. Met: on a fresh clone with an empty HOME, ``make lane`` built the environment and ran the tt lane with every lane row met (10.4 minutes for commit aa37fe1, 16 minutes for the first lane), and CI's ``make test`` passed in another fresh clone.
   * - L5
     - CI took 32 minutes, most of it in 17 detector runs that each simulated the CTLE and cable for 6 us.
     - moderate
     - The detector bench settles the clock lane alone for 6.05 us, then measures peaking in a short run of the CTLE and its tones from the settled hold, as the lane bench starts from it.
     - CPU seconds of each bench in the README. Unmet. In runs of the detector bench at tt while designing, a run took 176, 206 and 350 CPU seconds on the 4, 10 and 16 dB cables against 232, 244 and 393 before, because the clock lane and its cable, not the CTLE, set the cost of each run. With the clock cable's fit and the settling rule of T7, a detector run took 1.0 to 1.7 CPU minutes in the clean-clone CI runs of commits aa37fe1 and 8373726, which took 33.7 and 31.7 minutes in all (pending ci_time).

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, state
   * - P1
     - With stage 1 in cal the trim search never sees stage 1's live M1,2 and M3,4 offset, and trims in the dummy pair's offset, which is gone after release.
     - serious
     - Bring stage 1's live offset inside the trim, or size its M3,4 and dummy pair so both terms stay small, and budget both. The dummy pair's length is doubled to 0.7 um and its degeneration resistors have 16 times the area at the same value. M3,4 keep their size, because a larger M3,4 moves the peaking.
     - The offset bench prints stage 1's live term (``stage1_live_mv``) and its cal-only term (``stage1_cal_mv``) apart, both at the slicer input. In run offset_30 (tt, 30 samples, extracted slicer pair, schematic front end) they span -10.67 to +9.78 mV (sigma 4.86) and -6.16 to +5.63 mV (sigma 2.47), and their difference has a sigma of 4.29 mV. A run of the same seeds before the dummy pair was resized, made while designing, gave a cal-only sigma of 3.56 mV and a difference sigma of 4.55 mV. After the change a .ac of both stages with the slicer load moved by at most 0.09 dB and 1.2 % in peak frequency at Vctrl 0.4, 0.9 and 1.3 V, and the detector's peaking at tt moved by 0.02 dB. The live term is mostly M3,4. Trials with M3,4 of 48/0.24 um (C1 and R1 rescaled) and 56/0.28 um moved the peak at full boost from 1.15 to 1.03 and 0.95 GHz, and 44/0.22 um moved it to 1.09 GHz for a 6 % smaller M3,4 term. That left 10.33 mV in sample 17, whose live term was -10.67 mV. The dcoc loop of T1 now takes both terms out: in the clean-clone CI run of commit a3b36c4 the live and cal-only terms, read with the loop's bias shorted by the bench, have sigmas of 4.91 and 2.47 mV, the loop moves the slicer input by at most 6.9 uV between cal and release, and every sample ends within 3.61 mV (row offset_trimmed, met).
   * - P2
     - Fixing L3 by swapping the deserialiser halves would trim each even slicer on the odd slicer's decisions.
     - serious
     - L3 is fixed by load timing, so code_ep, code_en, force_en[0] and word[7:0] all stay with the ck0 slicers.
     - Bench ``word_halves``: two data lanes without a cable on 104 bits of PRBS7, each with one phase forced onto slicer a at code +127. Met on the schematic at tt, ss and ff: no one in the forced half and no error in the other half, of 48 bits each (rows word_even_forced, word_odd_follow, word_odd_forced, word_even_follow). With the halves swapped at tt the forced halves read 22 and 28 ones.
   * - P3
     - A 230 mV offset trims inside the DAC's range, so the h1 sweep overflows first and the calibration that must be able to fail never does.
     - serious
     - The trim range is the DAC range less the room for h1 (plus or minus 68 codes), with its own cause. The h1 sweep is signed, from -60 to +60 codes.
     - Logic bench: 230 mV on each slicer ends in FAIL with the trim-range cause and 340 mV in the trim-rail cause, link ready never high. Met.
   * - P4
     - The full 16-word trim search on transistors costs about an hour of CPU a sample.
     - serious
     - The offset bench restarts each search step from the DC point and judges it on a few decisions. The data-leak check of R4 runs once, nominally.
     - Built. The 30-sample bench judges each search step on one decision a phase after one left out, each from the DC point. In run offset_30 (tt, extracted slicer pair, schematic front end) a sample took 77 to 187 CPU seconds (70 CPU minutes for 30, 19 minutes on 4 workers) with 42 to 51 short runs. In two runs of sample 1 side by side, made while designing, one decision a search step and DC points that go straight to gmin stepping took it from 155 to 130 CPU seconds with the same codes and residuals. The data-leak run of R4 took 26 and 27 CPU minutes for its two boosts and runs outside CI (``make offset-leak``).

Review of the trained lane
--------------------------

The landed lane was read as netlists, from one clean-clone CI run, from the recorded runs and from short decks run at review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, state
   * - T1
     - The trim is made with stage 1 in cal and cannot see stage 1's live offset (4.86 mV sigma at the slicer), so one sample of 30 ends at 10.33 mV against the 10 mV row.
     - serious
     - A DC offset-cancellation loop (dcoc) holds the slicers' common input at the same DC level in cal and in operation, so the trim covers both stages.
     - Built. dcoc integrates the slicer input and corrects it at stage 1's loads, the sequencer asserts cal from the start of SETTLE and waits 310 word clocks after releasing it, and the offset bench judges each slicer after cal is released at full boost with the loop settled, printing stage 1's live and cal-only terms with the loop's bias shorted. Row dcoc_residual reads 0.011 mV at every corner and dcoc_settle 0.69 to 1.43 us (``signoff sim signoff/hutqal.toml dcoc_tran``, schematic). In the clean-clone CI run of commit a3b36c4, offset_trimmed is met on 30 samples with 0.17 to 3.61 mV, and the loop moves the slicer input by at most 6.9 uV between cal and release.
   * - T2
     - The DAC step follows the constant-gm bias over temperature (2.02, 2.22 and 2.73 mV at 0, 25 and 85 C at tt), so a trim made cold is about 13 mV wrong hot, and thr_dac_dc's ideal source hides it.
     - serious
     - A temperature-flat reference (iref) for the DACs' unit current, over a resistor of the loads' own type.
     - Built. iref is a bandgap on the kit's vertical PNP over a res_high_po of the loads' type, and thr_dac_dc drives the DAC from it. Row dac_step_temperature reads 0.19, 0.35 and 0.12 % from 0 to 85 C at tt, ss and ff (``signoff sim signoff/hutqal.toml thr_dac_dc``, schematic). Row offset_trim_temperature, the trim made at 0 C and used at 85 C and the reverse on 3 fixed-seed samples at tt, reads 1.36 to 3.74 mV in the clean-clone CI run of commit a3b36c4.
   * - T3
     - On the drawn pair at ss a -1.25 mV decision after a +1.25 mV one is lost, because a decision that completes after ck falls is dropped and the keeper holds the last bit.
     - serious
     - An SR latch per slicer that holds a late decision through reset, with the zero path balanced by sizing.
     - Open, not built yet (pending review_t3).
   * - T4
     - At the crossed corners the 16 dB peaking error reaches -2.64 dB (ss, low R and C) and +2.14 dB (ff, high R and C), and 2 of 4 mismatch samples leave the 3 dB window, because the boost follows R1 C1 and the detector does not.
     - serious
     - The detector's replica tracks R1 C1, or R1 C1 sits far enough below 825 MHz that the boost there follows the gm ratio.
     - Open, not built yet (pending review_t4).
   * - T5
     - The drawn pair is 1.5 to 2.4 times slower than its schematic and needs 54 mV to decide within 350 ps at ss.
     - serious
     - A fifth drawing with each SR latch and whole NORs in its slicer's row and the select latch between the slicers.
     - Open, not built yet (pending review_t5 and hutqal:spec:slicer_timing).
   * - T6
     - The trained h1 is the centre of a clipped error-free window, so it lands at -13 to -21 mV on the 16 dB cable where the model's h1 is -34 to -43 mV.
     - serious
     - h1 from each slicer's own window at the trained phase.
     - Open, not built yet (pending review_t6).
   * - T7
     - CI took 62 minutes on 8 cores and about 350 CPU minutes, so on a 2-core machine it would pass the 120-minute limit.
     - serious
     - The clock lane's cable is a vector fit of the ladder's S-matrix behind the same T line, checked against the ladder (``make clock-cable``). Settling runs stop at the first check after 3 us past preset release where Vctrl has held within 1 % for 1 us. The offset bench's decisions are shorter, checked on its first five samples (``make offset-decisions``). The block benches run shorter records. The route of the logic is built by make beside the sign-off runs and stops at the flow's final report, the flow bench times it, and both configurations run side by side, with the lane chains first among the rows.
     - Built, CI time unmet. In the clean-clone CI run of commit 8373726 on 8 cores, ``.ci/run`` took 31.7 minutes and 207.3 CPU minutes in all (README, CPU time), and 33.7 minutes for commit aa37fe1, against 62 minutes and about 350 wall minutes of one-core runs before. No row, corner, sample or fault was dropped: 44 of 46 rows of ``signoff/hutqal.toml`` are met as before, ``signoff/dfe_slice.toml`` passes and all four planted faults are caught. The clock cable's fit lies within 0.80 mV of settled Vctrl and 0.040 dB of peaking of the ladder on the 4, 10 and 16 dB cables at tt, ss and ff (``make clock-cable``, doc/runs/clock_cable.txt). A detector run takes 1.0 to 1.7 CPU minutes in CI, and the route of the logic starts first (``make routed``), though at full load it ran 24.3 minutes and the flow bench waited 6.3 minutes for it. The 30-minute aim is missed by 1.7 minutes (pending ci_time). With the trims of T1, T2 and T8 built, the clean-clone CI run of commit a3b36c4 took 70.6 minutes and 435.7 CPU minutes. The 180 CPU minutes of this finding became about 220 with Q1. With a cheaper route, lane, model, detector, flip searches and block decks, and the CTLE fault on a short AC deck, the clean-clone CI run of commit 6146e89 took 49.1 minutes and 316.7 CPU minutes (README, CPU time), with every row met as before but slicer_timing.
   * - T8
     - The DACs' output common mode sits 46 mV (tt) to 70 mV (ss) below the slicers' input common mode.
     - moderate
     - DAC output common mode from a replica of the CTLE's RD I.
     - Built. A shared loop in iref holds the DACs' sinks so that a replica of their level meets a replica of stage 2's RD I. Row dac_common_mode reads +2.4, -4.6 and +3.0 mV at tt, ss and ff (``signoff sim signoff/hutqal.toml thr_dac_dc``, schematic).
   * - T9
     - The ck0b and ck180b drivers (13/5 um) drive only the keepers' gates and about 10 fF.
     - moderate
     - Size them for their load.
     - Open, not built yet (pending review_t9).

Review of the revised plan after the trained lane
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, state
   * - Q1
     - The offset bench already restarts each step from the DC point in one session a sample, so its 82 CPU minutes cannot fall to 25, and trims at 0 and 85 C on every sample would double it.
     - serious
     - CI aims at 30 minutes on 8 cores and about 220 CPU minutes. The temperature check will be a short run of a few samples of its own.
     - Met for CPU. The CPU table of the clean-clone CI run of commit 8373726 sums to 207.3 CPU minutes, with the offset bench's 30 samples at 46.2. Its shorter decisions give the first five samples the same codes and flips as the reference decisions with 11.6 % fewer ngspice iterations (``make offset-decisions``, doc/runs/offset_decisions.txt). The wall-time aim of 30 minutes is missed (T7). The temperature check of T2 is built as a bench of its own on 3 samples (offset_temperature, 17.4 CPU minutes in the CI run of commit a3b36c4), but that run took 435.7 CPU minutes in all, so the CPU aim is missed again (pending ci_time). The clean-clone CI run of commit 6146e89 took 316.7 CPU minutes, with 101.3 in the offset bench and 11.3 in the temperature check.
   * - Q2
     - A dcoc of one pair on 40 uA has a loop gain near 0.16, so it removes 14 % of the offset, and its range is 11 mV at the slicer against a 3 sigma of about 15 mV.
     - serious
     - An integrator (OTA of at least 40 dB with a MIM capacitor) drives a correction pair of about 160 uA tail, with the closed-loop corner between 150 kHz and 1 MHz.
     - Built. A two-stage Miller integrator of 1.17 pF drives a degenerated pair of 12 tail units (about 220 uA). Rows dcoc_corner and dcoc_range read 338, 268 and 460 kHz and 49.0, 54.4 and 50.3 mV at tt, ss and ff, with a DC suppression of about 1250 (``signoff sim signoff/hutqal.toml dcoc_tran``, schematic). The block draws 229 to 295 uA against the 200 uA of the plan, because stage 1's own output resistance brings its load to about 385 ohm.
   * - Q3
     - A code jump of the sampling delay line can cut a runt and drop the divider into its illegal loop, which the logic cannot reset.
     - serious
     - The delay line takes a new code only while its output is low, the logic moves one code per word clock, and clk_div corrects itself from any state.
     - Open, not built yet (pending review_q3).
   * - Q4
     - A 6-bit line that spans 1 UI at ff spans about 1.5 UI at ss, so a cyclic search can centre near 148 ps early.
     - serious
     - A 7-bit linear code space with at least 1100 ps of range and at most 15 ps a step at ss.
     - Open, not built yet (pending review_q4).
   * - Q5
     - The model's short-cable window edge lies near 101 codes of 2.5 mV, beyond the sweep, so the trained h1 is clipped.
     - serious
     - DAC reach of at least 365 mV each way beyond a 108 mV trim range, and the model's short-cable eye within 20 % of the transistors.
     - Partly built. The DAC steps 3.2 mV with a reach of 403.5 to 408.4 mV each way (row dac_reach, ``signoff sim signoff/hutqal.toml thr_dac_dc``, schematic), and the logic's trim range is 34 codes (108.8 mV) with an h1 sweep of 80 codes. The cocotb cases of h1 within 2 codes of the model's on both cables at the ss model come with T6 (pending review_q5), and the model's short-cable agreement is pending as model_short_cable.

Planted faults
--------------

Each fault is a patch that ``signoff run`` applies to a copy of the project before it reruns the row that must catch it.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Patch
     - Slip
     - Caught by
   * - ``tests/faults/ctle_r1_return.patch``
     - R1 of the CTLE stage returned to vss, so M3,4 are off and the long cable is left unequalised
     - row ctle_boost (``ctle_boost``, -3.0 / -3.6 / -2.3 dB at tt / ss / ff against at least 18), a short AC deck rather than the model bench
   * - ``tests/faults/logic_h1_unconfirmed.patch``
     - the h1 search confirms each edge code over one word instead of 16
     - row logic_failures (logic bench)
   * - ``tests/faults/thr_dac_bit5_units.patch``
     - bit 5 of the threshold DAC gets bit 4's unit count, so the step from code 31 to 32 falls by 15 LSB
     - row dac_dnl (``thr_dac_dc``, 17.3 LSB at tt against 0.5), a short DAC bench rather than the 30-sample offset run
   * - ``tests/faults/dfe_slice_layout_via.patch``
     - the stripe and via that join each equaliser's out_p side to out_p are left out of the drawing
     - LVS of the drawn pair in ``signoff/dfe_slice.toml``
