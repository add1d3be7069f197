Design review
=============

The plan was reviewed before design work by reading the specification and the plan and working concrete cases through them by hand. Findings R1 to R13 come from the first review of the plan, findings S1 to S4 from a second one. Each row gives the failing case, its severity, the fix in the design and the test or run that covers it, with its state in the current design. A state names the run that gave it. Runs that have not been made yet are listed as open, and their rows stand in ``signoff/pending``.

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
     - Detector bench prints ``vbh_headroom_v``. STATE_R1
   * - R2
     - A reference made from ibias and res_high_po cannot follow the pin swing, which moves with the termination corner, so the 4 dB cable reads about 12 dB at ff.
     - fatal
     - Ratiometric reference from the clock pins' low-passed common mode, less a res_high_po fraction of (vdd minus common mode).
     - Detector bench over 3 corners and 3 cables, and a recorded tt run with the source at 18 and 22 mA (``make detector-swing``). STATE_R2
   * - R3
     - An NMOS-input Vctrl amplifier cannot pull Vctrl low enough at ss, so the 4 dB cable gets several dB of extra boost.
     - serious
     - vctrl_amp has an output stage that covers the whole Vctrl range.
     - DC sweep ``benches/vctrl_amp_dc.sp``. STATE_R3
   * - R4
     - A switch across the slicer inputs leaves about a fifth of the PRBS7 on them, so each step of the trim search is decided by data.
     - serious
     - No switch at the slicers. In cal the signal current is steered into a dummy pair that keeps the load current (moved to stage 1 by S2).
     - Offset bench with PRBS7 at the input. STATE_R4
   * - R5
     - Stage 1 without degeneration clips long PRBS7 runs, so the lane no longer matches the linear pulse response.
     - serious
     - Stage 1 degenerated with res_high_po. Pulse responses taken with small pulses about a balanced source.
     - DC transfer sweep ``benches/ctle_dc.sp``. STATE_R5
   * - R6
     - The logic cannot tell that the clock is missing or gone.
     - serious
     - ck_present from ck_detect, time-outs and restart in the sequencer.
     - cocotb cases and ck_detect runs at ss and ff. STATE_R6
   * - R7
     - A 7-bit DAC wraps when trim plus h1 overflows.
     - serious
     - 8-bit signed DAC with a 2.5 mV LSB, overflow checked by the logic.
     - cocotb offset cases. STATE_R7
   * - R8
     - An h1 search judged over 64 bits accepts codes outside the true window.
     - serious
     - Coarse sweep, then each edge confirmed over 16 words.
     - cocotb case that errs only on the run of seven ones. STATE_R8
   * - R9
     - A lane run that starts from a DC point with the clock source unbalanced pulls the hold low for the whole cable delay.
     - serious
     - Balanced clock source before its first edge. The lane bench fails if Vctrl leaves 5 % of its settled level while bits are compared.
     - Lane bench prints ``vctrl_deviation_pct`` and exits non-zero above 5 %. STATE_R9
   * - R10
     - The clock-pin termination drew its current from vdd, which the energy figure reads.
     - serious
     - Separate vdd_ckterm pin, reported apart. Bench source on its own supply.
     - ``tests/test_energy.py`` on a deck with known resistors on each supply, and the lane bench's supply powers. STATE_R10
   * - R11
     - A 66 mV transistor eye passes eye_long while a model eye of 53 mV fails model_eye_long.
     - serious
     - Design target of 80 mV at ss for the long-cable eye.
     - Lane and model benches at ss. STATE_R11
   * - R12
     - The noise budget counted 1 mV rms where the CTLE gives about 3 mV rms.
     - serious
     - The model takes its noise from a .noise run at the corner.
     - .noise of both stages at ss. STATE_R12
   * - R13
     - 300 simulated bits leave fewer than 127 compared bits behind 100 to 125 ns of cable delay.
     - serious
     - The lane bench sets its bit count from the channel model's delay.
     - ``tests/test_energy.py`` (bit count against delay) and the lane bench's ``bits``. STATE_R13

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
     - ``benches/ck_detect_tran.sp`` through preset, a parked clock and a pulled cable. STATE_S1
   * - S2
     - With stage 2's signal steered into its dummy pair in cal, the trim cancels the dummy pair's offset, which is absent in operation.
     - serious
     - Stage 1 steers its signal current into its dummy pair in cal. Stage 2's live pairs keep conducting with equal inputs, so the trim covers the offsets that exist in operation.
     - Offset bench measuring the residual after cal is released at full boost. STATE_S2
   * - S3
     - A clock dropout during wake-up parks the sequencer in FAIL after the clock returns.
     - serious
     - Return to WAIT whenever ck_present falls, from every later state, with the cause kept readable.
     - cocotb cases dropping the clock in each wake-up step. STATE_S3
   * - S4
     - A 3-sigma detector mismatch can use up the whole peaking window, and no bench simulates it.
     - serious
     - A fixed-seed mismatch run of the detector bench at 4 and 16 dB, held to plus or minus 3 dB in a row of the project's own.
     - Detector mismatch run. STATE_S4
