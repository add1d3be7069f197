Design review
=============

The plan was reviewed against the specification before design work, with concrete cases worked through it. Findings R1 to R13 come from the first review of the plan, findings S1 to S4 from a second one, L1 to L5 from the review of the first lane, P1 to P4 from the review of the revised plan, T1 to T9 from the review of the trained lane, Q1 to Q5 from the review of the plan after it, U1 to U3 from the review of the trims and V1 from a power-up run of the landed design. Each row gives the failing case, its severity, the fix in the design and the test or run that covers it, with its state in the current design. A state names the run that gave it. Runs that have not been made yet are listed as open, and their rows stand in ``signoff/pending``.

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
     - Met in the clean-clone CI run of commit 9219353, where the detector bench (``vbh_headroom_v``, row hold_headroom, schematic) puts the hold 0.52, 0.57 and 0.48 V below vdd at tt, ss and ff on the 16 dB cable. The hold rises monotonically over the 4, 10 and 16 dB cables at all three corners.
   * - R2
     - A reference made from ibias and res_high_po cannot follow the pin swing, which moves with the termination corner, so the 4 dB cable reads about 12 dB at ff.
     - fatal
     - Ratiometric reference from the clock pins' low-passed common mode, less a res_high_po fraction of (vdd minus common mode).
     - Met in the clean-clone CI run of commit 9219353 (detector bench, row peaking, schematic), with peaking less cable loss of +0.21, +0.54 and +0.38 dB at tt, +0.44, +0.41 and +0.03 dB at ss and +0.56, +0.50 and -0.35 dB at ff on the 4, 10 and 16 dB cables. With the clock source at 18 and 22 mA at tt (``make detector-swing``, recorded in doc/runs) the error is -1.10 and +0.92 dB on the 16 dB cable and +0.22 and +0.05 dB on the 4 dB cable.
   * - R3
     - An NMOS-input Vctrl amplifier cannot pull Vctrl low enough at ss, so the 4 dB cable gets several dB of extra boost.
     - serious
     - vctrl_amp has an output stage that covers the whole Vctrl range.
     - Met in the clean-clone CI run of commit 9219353, where ``benches/vctrl_amp_dc.sp`` (rows vctrl_floor and vctrl_ceiling, schematic) shows vctrl_amp driving 0.15 to 0.18 V at the bottom and 1.48 (ss) to 1.63 V at the top over the corners, beyond the CTLE's 0.4 to 1.3 V. The 4 dB peaking row is met at every corner.
   * - R4
     - A switch across the slicer inputs leaves about a fifth of the PRBS7 on them, so each step of the trim search is decided by data.
     - serious
     - No switch at the slicers. In cal the signal current is steered into a dummy pair that keeps the load current (moved to stage 1 by S2).
     - Met in the data-leak run, nominal at tt on the extracted pair (``make offset-leak``, doc/runs/offset_leak.txt, row offset_leak_move), where the full 16-word search with stage 1 in cal moves no trim between PRBS7 at the pins and a balanced input at Vctrl 0.4 and 1.3 V, and every slicer ends at code 1. The data leave 4.6 and 12.1 mV at the slicer input, and each run took about 28 CPU minutes.
   * - R5
     - Stage 1 without degeneration clips long PRBS7 runs, so the lane no longer matches the linear pulse response.
     - serious
     - Stage 1 degenerated with res_high_po. Pulse responses taken with small pulses about a balanced source.
     - Met. In the clean-clone CI run of commit 9219353 stage 1 compresses by 0.45, 0.43 and 0.33 dB at tt, ss and ff (``benches/ctle_dc.sp``, row stage1_compression) and the model's eye lies within 6.8 to 8.8 % of the transistor lane's (row model_match). On the 4 dB cable, where the stages limit and the pulse is now fitted at full swing, it lies 5.1, 7.0 and 8.0 % above at tt, ss and ff (``make lane-short``, doc/runs/lane_short.txt).
   * - R6
     - The logic cannot tell that the clock is missing or gone.
     - serious
     - ck_present from ck_detect, time-outs and restart in the sequencer.
     - Met in the logic bench of the clean-clone CI run of commit 9219353 (``benches/logic.py``, RTL on Icarus against the bit-level model), which stays in WAIT with no time-out when the clock never appears and, after a cable pulled at link ready and plugged back, drops link ready and reaches READY again 14.0 us after the clock returns, and both cables reach READY. ``benches/ck_detect_tran.sp`` covers the detector at tt, ss and ff (S1).
   * - R7
     - A 7-bit DAC wraps when trim plus h1 overflows.
     - serious
     - 8-bit signed DAC (now a 3.2 mV step on iref), overflow checked by the logic.
     - Met in the logic bench of the clean-clone CI run of commit 9219353, where offsets of plus or minus 60, 75 and 100 mV on every slicer reach READY with each trim within one step, 230 mV ends in FAIL with the trim-range cause and 450 mV with the trim-rail cause, and a manual trim of +100 with an h1 of 40 ends in the overflow cause with no code written outside -128 to 127. thr_dac is an 8-bit signed DAC with a 3.18 to 3.22 mV step over the corners in the same run (row dac_lsb, ``thr_dac_dc``, schematic).
   * - R8
     - An h1 search judged over 64 bits accepts codes outside the true window.
     - serious
     - Coarse sweep, then each edge confirmed over 16 words.
     - Met in the logic bench of the clean-clone CI run of commit 9219353 on a case that errs only on the run of seven ones, where h1 trains to 10 codes in a window of -8 to 28 (centre 10) with no error over 64 words. With the confirmation cut to one word (the logic fault) the same case trains 13 and fails.
   * - R9
     - A lane run that starts from a DC point with the clock source unbalanced pulls the hold low for the whole cable delay.
     - serious
     - Balanced clock source before its first edge, with the hold started lower by the bleed's drift over the cable's delay. The lane bench fails if Vctrl leaves 5 % of its settled level while bits are compared.
     - Met in the clean-clone CI run of commit 9219353, where Vctrl stays within 3.1, 2.5 and 3.7 % of its settled level at tt, ss and ff (lane bench, ``vctrl_deviation_pct``, schematic).
   * - R10
     - The clock-pin termination drew its current from vdd, which the energy figure reads.
     - serious
     - Separate vdd_ckterm pin, reported apart. Bench source on its own supply.
     - Met. ``tests/test_energy.py`` passes on a deck with known resistors on each supply, and in the clean-clone CI run of commit 9219353 the lane bench prints 16.8 pJ/bit at tt with vdd_ckterm (17.2 mW) reported apart.
   * - R11
     - A 66 mV transistor eye passes eye_long while a model eye of 53 mV fails model_eye_long.
     - serious
     - Design target of 80 mV at ss for the long-cable eye.
     - Met in the clean-clone CI run of commit 9219353 at ss, with a transistor eye of 284 mV against the 80 mV target, a model eye of 300 mV at its own phase and 309 mV at the lane's phase, h1 and bits, 8.8 % from the transistors (rows eye_long, model_eye_long, model_match).
   * - R12
     - The noise budget counted 1 mV rms where the CTLE gives about 3 mV rms.
     - serious
     - The model takes its noise from a .noise run at the corner.
     - Met in the model bench in the clean-clone CI run of commit 9219353, where the CTLE output noise at the long-cable Vctrl, from a .noise run of both stages integrated to 5 GHz, is 1.07 mV rms at ss (0.95 at tt, 0.87 at ff), printed beside margin_mv (145 mV at ss, an estimate).
   * - R13
     - 300 simulated bits leave fewer than 127 compared bits behind 100 to 125 ns of cable delay.
     - serious
     - The lane bench sets its bit count from the channel model's delay.
     - Met in the clean-clone CI run of commit 9219353, where the lane bench's 400 bits for the 117 ns delay of the 16 dB cable leave 160 compared bits at every corner. ``tests/test_energy.py`` checks the bit count against delay.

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
     - Met in ``benches/ck_detect_tran.sp`` at tt, ss and ff in the clean-clone CI run of commit 9219353 (rows ck_present_*, schematic), where ck_present rises within 18 ns, stays at vdd through preset and falls within 106 ns of a parked clock and 239 ns of a pulled cable.
   * - S2
     - With stage 2's signal steered into its dummy pair in cal, the trim cancels the dummy pair's offset, which is absent in operation.
     - serious
     - Stage 1 steers its signal current into its dummy pair in cal. Stage 2's live pairs keep conducting with equal inputs, so the trim covers the offsets that exist in operation.
     - Met in the clean-clone CI run of commit 9219353, where the offset bench (``benches/offset.py``, 30 fixed-seed samples at tt, extracted slicer pair, schematic front end) releases cal at full boost with the dcoc loop of T1 settled and finds 0.17 to 3.61 mV after trim (row offset_trimmed) against 8.2 to 52.4 mV raw (row offset_raw).
   * - S3
     - A clock dropout during wake-up parks the sequencer in FAIL after the clock returns.
     - serious
     - Return to WAIT whenever ck_present falls, from every later state, with the cause kept readable.
     - Met in the logic bench of the clean-clone CI run of commit 9219353, where a clock dropped in PRESET, SETTLE, CAL, DCOC or H1 sends the sequencer to WAIT with the clock-lost cause, and it reaches READY 13.2 to 14.2 us after the clock returns.
   * - S4
     - A 3-sigma detector mismatch can use up the whole peaking window, and no bench simulates it.
     - serious
     - A fixed-seed mismatch run of the detector bench at 4 and 16 dB, held to plus or minus 3 dB in a row of the project's own.
     - Met after the fix of L2, with every sample of the detector's mismatch run between -1.66 and +1.08 dB in the clean-clone CI run of commit 9219353 (row peaking_mismatch, schematic).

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
     - Met in the clean-clone CI run of commit 9219353 (``eye_width_60_ps`` and ``phase_offset_ps`` of the lane and model benches, schematic), where the lane samples -10, -11 and -4 ps from its eye's centre at tt, ss and ff with eye widths of 383, 342 and 415 ps at 60 mV. The model's own phase lies +1.1, +2.9 and +9.5 ps from its centre, with 397, 364 and 429 ps.
   * - L2
     - Under fixed-seed mismatch 4 of 8 detector samples missed the plus or minus 3 dB peaking window, the worst by 5.44 dB.
     - serious
     - vctrl_amp's degeneration halved and the 20 uA copies in vctrl_amp, ref_gen's reference amplifier and the CTLE's Vctrl steering sized up, with no change of current or nominal gain. The groups were found one device at a time with a DC bench (``detector_offsets``), whose table is in the design notes under Detector mismatch.
     - Met in the clean-clone CI run of commit 9219353 (row peaking_mismatch, 4 fixed-seed samples at tt, schematic) with +1.08, -0.79, -0.50 and -1.66 dB on the 4 dB cable and +1.07, -0.17, -0.55 and -0.97 dB on the 16 dB cable, against a predicted 3 sigma of 3.8 and 2.7 dB.
   * - L3
     - The oldest bit of a word landed in word[8] and not in word[0].
     - serious
     - The deserialisers' first sync flop samples word_ck on the falling edge of its own clock, so the ck180 deserialiser loads one UI after the ck0 one, after its own next shift. word[7:0] stays with the ck0 slicers.
     - Met in the clean-clone CI run of commit 9219353, with no word error in ``deser_tran`` (10 words checked bit by bit, word[0] oldest) at tt, ss and ff and no bit error in the lane, which compares word[0], word[8], word[1] and so on, at any corner. At ss sync1's input settles 303 ps before its clock, and the load falls 885 ps after a shift and 322 ps before the next.
   * - L4
     - On a fresh clone ``make lane`` stopped with "No module named 'scipy'", because only CI built the Python environment.
     - serious
     - The Makefile builds ``build/venv`` from ``requirements.txt`` as a prerequisite of every target that runs Python, puts it first on PATH for the benches, and CI calls ``make test``.
     - Met. On a fresh clone with an empty HOME ``make lane`` built the environment and ran the tt lane with every lane row met in 10.4 minutes (commit aa37fe1), and CI's ``make test`` passed in another fresh clone.
   * - L5
     - CI took 32 minutes, most of it in 17 detector runs that each simulated the CTLE and cable for 6 us.
     - moderate
     - The detector bench settles the clock lane alone for 6.05 us, then measures peaking in a short run of the CTLE and its tones from the settled hold, as the lane bench starts from it.
     - Open (pending ci_time, T7). With the clock cable's fit and the settling rule of T7 a detector run took 1.0 to 1.7 CPU minutes in the clean-clone CI runs of commits aa37fe1 and 8373726.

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
     - Stage 1's live offset is brought inside the trim by the dcoc loop of T1. The dummy pair's length is doubled to 0.7 um and its degeneration resistors have 16 times the area at the same value, while M3,4 keep their size, because a larger M3,4 moves the peaking.
     - Met in the clean-clone CI run of commit 9219353, where stage 1's live and cal-only terms (``stage1_live_mv`` and ``stage1_cal_mv`` at the slicer input, read with the loop's bias shorted) have sigmas of 4.91 and 2.47 mV, the loop moves the slicer input by at most 6.9 uV between cal and release, and every sample ends within 3.61 mV (row offset_trimmed).
   * - P2
     - Fixing L3 by swapping the deserialiser halves would trim each even slicer on the odd slicer's decisions.
     - serious
     - L3 is fixed by load timing, so code_ep, code_en, force_en[0] and word[7:0] all stay with the ck0 slicers.
     - Met in ``word_halves`` at tt, ss and ff (schematic), where two data lanes without a cable on 104 bits of PRBS7, each with one phase forced onto slicer a at code +127, read no one in the forced half and no error in the other half, of 48 bits each (rows word_even_forced, word_odd_follow, word_odd_forced, word_even_follow).
   * - P3
     - A 230 mV offset trims inside the DAC's range, so the h1 sweep overflows first and the calibration that must be able to fail never does.
     - serious
     - The trim range is the DAC range less the room for h1 (plus or minus 68 codes), with its own cause. The h1 sweep is signed, from -60 to +60 codes.
     - Met in the logic bench of the clean-clone CI run of commit 9219353, where 230 mV on each slicer ends in FAIL with the trim-range cause and 450 mV in the trim-rail cause, and link ready is never high.
   * - P4
     - The full 16-word trim search on transistors costs about an hour of CPU a sample.
     - serious
     - The offset bench restarts each search step from the DC point and judges it on one decision a phase after one left out. The data-leak check of R4 runs once, nominally and outside CI (``make offset-leak``).
     - Met. The offset bench's 30 samples took 101.3 CPU minutes in the clean-clone CI run of commit 6146e89 (Q1).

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
     - A DC offset-cancellation loop (dcoc) holds the slicers' common input at the same DC level in cal and in operation, so the trim covers both stages. The sequencer asserts cal from the start of SETTLE and waits 310 word clocks after releasing it.
     - Met. In the clean-clone CI run of commit 9219353 rows dcoc_residual and dcoc_settle read 0.011 mV at every corner and 0.69 to 1.43 us (bench dcoc_tran, schematic), and offset_trimmed reads 0.17 to 3.61 mV on 30 samples, with the loop moving the slicer input by at most 6.9 uV between cal and release.
   * - T2
     - The DAC step follows the constant-gm bias over temperature (2.02, 2.22 and 2.73 mV at 0, 25 and 85 C at tt), so a trim made cold is about 13 mV wrong hot, and thr_dac_dc's ideal source hides it.
     - serious
     - A temperature-flat reference (iref) for the DACs' unit current, built as a bandgap on the kit's vertical PNP over a res_high_po of the loads' type. thr_dac_dc drives the DAC from it.
     - Met. In the clean-clone CI run of commit 9219353 row dac_step_temperature reads 0.19, 0.35 and 0.12 % from 0 to 85 C at tt, ss and ff (bench thr_dac_dc, schematic), and offset_trim_temperature, with the trim made at 0 C and used at 85 C and the reverse on 3 fixed-seed samples at tt, reads 1.36 to 3.74 mV.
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
     - The clock lane's cable is a vector fit of the ladder's S-matrix behind the same T line (``make clock-cable``), settling runs stop at the first check from 3 us past preset release at which Vctrl has held within 1 % for 1 us, the offset bench's decisions (``make offset-decisions``) and the block benches' records are shorter, and the route of the logic is built first beside the sign-off runs. Both configurations run side by side, with the lane chains first among the rows.
     - Built, open (pending ci_time). The clean-clone CI run of commit d554ef9, with the machine to itself, took 45.6 minutes and 332.3 CPU minutes against the 30-minute aim, with every row met as before but slicer_timing (README, CPU time), and the clock cable's fit lies within 0.80 mV of settled Vctrl and 0.040 dB of peaking of the ladder on the 4, 10 and 16 dB cables at tt, ss and ff (``make clock-cable``, doc/runs/clock_cable.txt).
   * - T8
     - The DACs' output common mode sits 46 mV (tt) to 70 mV (ss) below the slicers' input common mode.
     - moderate
     - DAC output common mode from a replica of the CTLE's RD I, built as a shared loop in iref that holds the DACs' sinks so that a replica of their level meets a replica of stage 2's RD I.
     - Met. In the clean-clone CI run of commit 9219353 row dac_common_mode reads +2.4, -4.6 and +3.0 mV at tt, ss and ff (bench thr_dac_dc, schematic).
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
     - Open for CPU and wall time (pending ci_time, T7). The clean-clone CI run of commit d554ef9 took 332.3 CPU minutes against about 220, with 104.8 in the offset bench and 14.2 in the temperature check on 3 samples of its own (offset_temperature), and the shorter decisions give the first five samples the same codes and flips as the reference decisions with 11.6 % fewer ngspice iterations (``make offset-decisions``, doc/runs/offset_decisions.txt).
   * - Q2
     - A dcoc of one pair on 40 uA has a loop gain near 0.16, so it removes 14 % of the offset, and its range is 11 mV at the slicer against a 3 sigma of about 15 mV.
     - serious
     - An integrator (OTA of at least 40 dB with a MIM capacitor) drives a correction pair of about 160 uA tail, with the closed-loop corner between 150 kHz and 1 MHz. It is built as a two-stage Miller integrator of 1.17 pF driving a degenerated pair of 12 tail units (about 220 uA).
     - Met. In the clean-clone CI run of commit 9219353 rows dcoc_corner and dcoc_range read 338, 268 and 460 kHz and 49.0, 54.4 and 50.3 mV at tt, ss and ff, with a DC suppression of 1258 to 1319 (bench dcoc_tran, schematic), and the block draws 229 to 295 uA against the 200 uA of the plan.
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
     - Partly met. In the clean-clone CI run of commit 9219353 the DAC steps 3.2 mV with a reach of 403.5 to 408.4 mV each way (row dac_reach, bench thr_dac_dc, schematic), and the logic's trim range is 34 codes (108.8 mV) with an h1 sweep of 80 codes. The model's short-cable eye lies within 5.1, 7.0 and 8.0 % of the transistors' at tt, ss and ff (``make lane-short``), and the cocotb cases of h1 within 2 codes of the model's on both cables at the ss model come with T6 (pending review_q5).

Review of the trims
-------------------

The offset-cancellation loop, iref and the threshold DACs were read as netlists, from one clean-clone CI run and from short decks run at review, among them the DACs under fixed-seed mismatch.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, state
   * - U1
     - With the CTLE fault (R1 returned to vss) now caught by the short AC deck of row ctle_boost, no planted fault reaches a row of the model, although the specification asks one of the two circuit faults to move one. A slip that only the model's rows would see therefore goes untested.
     - serious
     - A circuit fault fails a row of the model again. That row comes from a short bench, since the model's eye at ss needs the front end at the settled Vctrl but not the slicer transients, which keeps the fault's rerun within the CPU budget.
     - Met on the schematic in the clean-clone CI run of commit 9219353. Bench ``model_eye`` gives the model's long-cable eye from the front end alone in 159 CPU s at ss: 299.7 mV, the same as model_eye_long. With the CTLE fault applied to a copy it reads 8.8 mV against at least 60 (row model_eye_front_end), and row ctle_boost still catches the same patch.
   * - U2
     - The dcoc loop stays on in operation (corner 268 to 460 kHz), so it also removes the data's DC, and a display link's blanking is not DC-balanced, because the control tokens for C1 = 1 (the vertical sync on the first data channel) carry 4 or 6 ones in 10. The data then settle 35 to 39 mV off the threshold at ss against half-eyes of 142 and 159 mV, about a quarter of the estimated margin, which neither the model nor the datasheet states.
     - moderate
     - A budget for the shift. The model prints it with the margin for a stream of 4 or 6 ones in 10 at every corner on both cables, the datasheet states the DC content that the slice tolerates, and the loop is held in READY if the margin with the shift ever falls below the eye rows.
     - Met, loop left running. In the clean-clone CI run of commit 9219353 the model bench prints the shift at every corner on both cables, 29.3 to 37.2 mV on the 16 dB cable and 32.8 to 40.9 mV on the 4 dB cable, and the margin at 1e-12 with it stays at 70.8 mV or more (long cable, ss) against the 30 mV margin row. The eye about the threshold, less twice the shift, stays at 181.9 mV or more against 60 and 150 mV. In ``make blanking`` (doc/runs/blanking.txt, schematic, extracted pair) the lane after tokens of 6 ones in 10 makes no error in 188 and 172 compared bits at tt and ss, with the eye 29.4 to 41.1 mV low, within 5.9 mV of the model's shift. The datasheet states the tolerated DC content, and the design notes say why the loop is not held.
   * - U3
     - thr_dac is binary-weighted with 0.1 uA units in weak inversion, and its major carry from code -1 to 0, where the trims cluster, swaps the 128-unit sign group against the other 127 units. In 12 fixed-seed samples at tt that step was 3.61 mV on average with a sigma of 2.92 mV (0.91 LSB) and 7 of 48 DACs were not monotonic there, so a search that ends below it can leave about 10 mV at 3 sigma.
     - serious
     - DNL within 0.5 LSB and monotonic at every code within plus or minus 48 of zero in every fixed-seed sample, from units in moderate or strong inversion with more area or from segmented upper bits, so that no carry near zero swaps large groups. h1 from each slicer's own window (T6) then takes out the INL left at trim plus or minus h1.
     - Met on the schematic in the clean-clone CI run of commit 6c71758. The units are now 0.5 uA on 2/16 um in strong inversion. Row dac_dnl_mismatch (bench thr_dac_codes, bias, iref and the DAC, 30 fixed-seed samples at tt) reads a worst DNL within 48 codes of zero of 0.04 to 0.30 LSB, with the step from -1 to 0 at 0.77 to 1.30 LSB and every DAC monotonic there. In the offset bench the steps at the trimmed codes lie between 2.36 and 3.94 mV and the worst trimmed offset fell from 3.61 to 1.88 mV. The design notes carry the DAC's DNL and INL in the offset budget.

Power-up
--------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, state
   * - V1
     - Ramp to 1.71 V at 0 C: start-up joins vbp to vbn; bias rests at a tenth of its current.
     - fatal
     - Start-up pulls vbp to ground.
     - Met, CI run of 9d08e17, bench startup: within 0.004 %.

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
     - row model_eye_front_end, a row of the model (bench ``model_eye``, the model's long-cable eye from the front end alone at ss: 8.8 mV against at least 60, where the design gives 299.7 mV), and row ctle_boost (a short AC deck, -3.0 / -3.6 / -2.3 dB at tt / ss / ff against at least 18)
   * - ``tests/faults/logic_h1_unconfirmed.patch``
     - the h1 search confirms each edge code over one word instead of 16
     - row logic_failures (logic bench)
   * - ``tests/faults/thr_dac_bit5_units.patch``
     - bit 5 of the threshold DAC gets bit 4's unit count, so the step from code 31 to 32 falls by 15 LSB
     - row dac_dnl (``thr_dac_dc``, 17.2 LSB at tt against 0.5 in the CI run of commit 6c71758), a short DAC bench rather than the 30-sample offset run
   * - ``tests/faults/dfe_slice_layout_via.patch``
     - the stripe and via that join each equaliser's out_p side to out_p are left out of the drawing
     - LVS of the drawn pair in ``signoff/dfe_slice.toml``
