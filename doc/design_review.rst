Design review
=============

The plan was reviewed against the specification before design work, with concrete cases worked through it. Findings R1 to R13 come from the first review of the plan, findings S1 to S4 from a second one. Each row gives the failing case, its severity, the fix in the design and the test or run that covers it, with its state in the current design. A state names the run that gave it. Runs that have not been made yet are listed as open, and their rows stand in ``signoff/pending``.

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
     - Detector bench prints ``vbh_headroom_v``. Met on the schematic: the hold sits 0.51 V below vdd at ff on the 16 dB cable and at least 0.51 V everywhere, and it rises monotonically over 4, 10 and 16 dB at all three corners (row hold_headroom).
   * - R2
     - A reference made from ibias and res_high_po cannot follow the pin swing, which moves with the termination corner, so the 4 dB cable reads about 12 dB at ff.
     - fatal
     - Ratiometric reference from the clock pins' low-passed common mode, less a res_high_po fraction of (vdd minus common mode).
     - Detector bench over 3 corners and 3 cables, and a recorded tt run with the source at 18 and 22 mA (``make detector-swing``). Met on the schematic: peaking less cable loss lies between -1.16 and +1.03 dB over 3 corners and 3 cables (row peaking). With the clock source at 18 and 22 mA at tt (``make detector-swing``, recorded in doc/runs), the error is -1.10 and +0.92 dB on the 16 dB cable and +0.22 and +0.05 dB on the 4 dB cable.
   * - R3
     - An NMOS-input Vctrl amplifier cannot pull Vctrl low enough at ss, so the 4 dB cable gets several dB of extra boost.
     - serious
     - vctrl_amp has an output stage that covers the whole Vctrl range.
     - DC sweep ``benches/vctrl_amp_dc.sp``. Met on the schematic: vctrl_amp drives 0.21 to 0.24 V at the bottom and 1.46 to 1.63 V at the top over the corners, beyond the CTLE's 0.4 to 1.3 V (rows vctrl_floor and vctrl_ceiling). The 4 dB peaking row is met at every corner.
   * - R4
     - A switch across the slicer inputs leaves about a fifth of the PRBS7 on them, so each step of the trim search is decided by data.
     - serious
     - No switch at the slicers. In cal the signal current is steered into a dummy pair that keeps the load current (moved to stage 1 by S2).
     - Offset bench with PRBS7 at the input. Open: the offset bench is not built. The dummy-pair steering is built into ctle_stage.
   * - R5
     - Stage 1 without degeneration clips long PRBS7 runs, so the lane no longer matches the linear pulse response.
     - serious
     - Stage 1 degenerated with res_high_po. Pulse responses taken with small pulses about a balanced source.
     - DC transfer sweep ``benches/ctle_dc.sp``. Met on the schematic: stage 1 compresses by 0.44, 0.41 and 0.32 dB at tt, ss and ff (row stage1_compression). The model's pulse response is taken with a 2 mA pulse about the balanced source.
   * - R6
     - The logic cannot tell that the clock is missing or gone.
     - serious
     - ck_present from ck_detect, time-outs and restart in the sequencer.
     - cocotb cases and ck_detect runs at ss and ff. Partly built: ck_detect and its runs exist (S1). The logic is not built.
   * - R7
     - A 7-bit DAC wraps when trim plus h1 overflows.
     - serious
     - 8-bit signed DAC with a 2.5 mV LSB, overflow checked by the logic.
     - cocotb offset cases. Partly built: thr_dac is an 8-bit signed DAC with a 2.1 to 2.7 mV step over the corners (row dac_lsb). The logic's overflow check is not built.
   * - R8
     - An h1 search judged over 64 bits accepts codes outside the true window.
     - serious
     - Coarse sweep, then each edge confirmed over 16 words.
     - cocotb case that errs only on the run of seven ones. Open: the logic is not built.
   * - R9
     - A lane run that starts from a DC point with the clock source unbalanced pulls the hold low for the whole cable delay.
     - serious
     - Balanced clock source before its first edge. The lane bench fails if Vctrl leaves 5 % of its settled level while bits are compared.
     - Lane bench prints ``vctrl_deviation_pct`` and exits non-zero above 5 %. Met on the schematic: Vctrl stays within 2.9 % of its settled level at all three corners. The hold starts lower by the bleed's drift over the cable's delay, because the balanced pins alone let the bleed lift it by about 11 mV before the clock arrives.
   * - R10
     - The clock-pin termination drew its current from vdd, which the energy figure reads.
     - serious
     - Separate vdd_ckterm pin, reported apart. Bench source on its own supply.
     - ``tests/test_energy.py`` on a deck with known resistors on each supply, and the lane bench's supply powers. Met: the pytest passes on the resistor deck, and the lane bench prints 16.2 pJ/bit at tt with vdd_ckterm (17.2 mW) reported apart.
   * - R11
     - A 66 mV transistor eye passes eye_long while a model eye of 53 mV fails model_eye_long.
     - serious
     - Design target of 80 mV at ss for the long-cable eye.
     - Lane and model benches at ss. Open: the transistor eye at ss is 240 mV against the 80 mV target, but the model bench is not built.
   * - R12
     - The noise budget counted 1 mV rms where the CTLE gives about 3 mV rms.
     - serious
     - The model takes its noise from a .noise run at the corner.
     - .noise of both stages at ss. Open: the .noise run and the margin are not built.
   * - R13
     - 300 simulated bits leave fewer than 127 compared bits behind 100 to 125 ns of cable delay.
     - serious
     - The lane bench sets its bit count from the channel model's delay.
     - ``tests/test_energy.py`` (bit count against delay) and the lane bench's ``bits``. Met: the bit count is 400 for the 117 ns delay of the 16 dB cable, leaving 160 compared bits at every corner, and the pytest checks the count against delay.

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
     - Offset bench measuring the residual after cal is released at full boost. Built in the circuit, not yet measured: stage 1 has the cal steering and stage 2's cal is tied low. The untrimmed stage 1 offset is about 15 mV at 3 sigma at full boost (30 fixed-seed samples of the CTLE alone at tt, made while designing). The offset bench is not built.
   * - S3
     - A clock dropout during wake-up parks the sequencer in FAIL after the clock returns.
     - serious
     - Return to WAIT whenever ck_present falls, from every later state, with the cause kept readable.
     - cocotb cases dropping the clock in each wake-up step. Open: the logic is not built.
   * - S4
     - A 3-sigma detector mismatch can use up the whole peaking window, and no bench simulates it.
     - serious
     - A fixed-seed mismatch run of the detector bench at 4 and 16 dB, held to plus or minus 3 dB in a row of the project's own.
     - Detector mismatch run. Confirmed and open: row peaking_mismatch runs 4 fixed-seed samples at tt on the 4 and 16 dB cables. In the CI run 4 of the 8 samples lie outside 3 dB, the worst at -5.44 dB on the 16 dB cable, so the detector's matched pairs must be sized for matching or trimmed.
