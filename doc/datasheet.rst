Hutqal receiver slice datasheet
===============================

Hutqal receives one 1.65 Gb/s NRZ data lane of a TMDS-style display link and delivers it as a 16-bit word at 103.125 MHz. It also carries the loss detector on the forwarded 165 MHz clock lane, whose Vctrl sets the CTLE of this lane and of the two other data lanes. The cable may be 4 dB to 16 dB at 825 MHz, and the slice opens it with no data-driven adaptation.

Every transistor figure below is from an ngspice simulation of the schematics, with the kit's device models, junction areas and estimated wire capacitance between blocks, and with the slicer pair's extraction (Magic, capacitance only) in place of its schematic wherever the pair is simulated. Those figures are marked "extracted pair". Each figure names the bench that made it. Rows that are not met or not measured yet stand in ``signoff/pending``.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply (vdd, vdd_det, vdd_ckterm)
     - 1.8 V plus or minus 5 %
   * - Temperature
     - 0 to 85 C
   * - Corners simulated
     - tt (1.8 V, 25 C), ss (1.71 V, 85 C, high resistance and capacitance), ff (1.89 V, 0 C, low)
   * - Power-up
     - The bias and iref start from 0 V with supply ramps of 1 us and 1 ms and after a 30 us drop of the supply to 0 V, at 1.71 and 1.89 V and 0 and 85 C (Power-up, below)
   * - Data rate
     - 1.65 Gb/s, sampled at half rate by 825 MHz clocks at 0 and 180 degrees
   * - Input
     - 50 ohm to vdd on each pin, 200 fF of pad per pin, from a 20 mA current-mode transmitter
   * - Cable
     - The project's own model of a 28 AWG shielded pair, 4 to 16 dB at 825 MHz (5.8 m to 23.5 m)

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - rxp, rxn
     - in
     - data lane pins
   * - ckp, ckn
     - in
     - forwarded clock lane pins
   * - ck0_in, ck180_in
     - in
     - 825 MHz sampling clocks, rail to rail
   * - vctrl
     - out
     - CTLE control voltage, shared with the other two lanes' filters
   * - ck_present
     - out
     - high while the forwarded clock toggles, independent of the detector's preset
   * - preset
     - in
     - detector preset, high during wake-up
   * - cal
     - in
     - stage 1 steers its signal current into its dummy pair, so stage 2 and the slicers see equal inputs, and each threshold DAC sits half a step low. The dcoc loop holds the slicer input at the same DC level with cal high or low, and settles within 3 us of a change
   * - rst
     - in
     - holds the word-clock divider, high for at least four ck0 periods
   * - force_en[1:0], force_val[1:0]
     - in
     - per phase (0 even, 1 odd), force the DFE select so one slicer is observed
   * - code_ep, code_en, code_op, code_on [7:0]
     - in
     - threshold codes, two's complement, one per slicer (trim plus h1 into the a slicers, trim minus h1 into the b slicers), about 3.2 mV a step and 405 mV of reach each way, flat within 0.4 % from 0 to 85 C
   * - word[15:0], word_clk
     - out
     - bits of the ck0 slicers in word[7:0] and of the ck180 slicers in word[15:8], 16 consecutive line bits per word; oldest first they read word[0], word[8], word[1], word[9] and so on
   * - vdd, vdd_det, vdd_ckterm, vss
     - supply
     - data lane, detector, clock-pin termination, ground

Logic
-----

The logic (rtl/, SystemVerilog) runs on word_clk at 103.125 MHz. It wakes the slice up when ck_present rises, trims the four slicers, finds h1 on PRBS7 and raises link_ready. ck_present passes a two-flop synchroniser, and rst_n is asserted asynchronously and released on the clock. Its outputs drive preset, cal, force_en, force_val and the four codes of the analog ports above.

.. list-table::
   :header-rows: 1

   * - Step
     - Word clocks
     - What happens
   * - WAIT
     - until ck_present
     - codes held, link_ready low
   * - PRESET
     - 32
     - detector preset high, codes cleared
   * - SETTLE
     - 240
     - Vctrl settles on the forwarded clock. cal is asserted from the first cycle, so the dcoc loop settles in the state that the trim search sees
   * - CAL
     - 321
     - stage 1 stays in cal and both selects are forced. The a slicers of both phases, then the b slicers, are searched by an 8-bit successive approximation, 16 words a step, each step keeping its trial bit when more than 64 of 128 decisions are ones. In cal each DAC sits half a step low, so every trim ends within half a step of its slicer's offset
   * - DCOC
     - 310
     - cal released, the dcoc loop settles on live data (3 us)
   * - H1
     - about 390 to 500, at most about 1338
     - PRBS7 at the pins. h1 is swept from -80 to +80 codes in steps of 4 over 2 words each, each edge of the error-free window is confirmed over 16 words, and the centre is confirmed over 16 words
   * - READY
     -
     - link_ready high, codes held, the PRBS7 checker counts errors

A failed step parks the sequencer in FAIL with link_ready low and a cause in STATUS. A fall of ck_present returns it to WAIT from every state, READY and FAIL included, and wake-up starts again when the clock returns. The cause stays readable until a new one is written.

.. list-table::
   :header-rows: 1

   * - Cause
     - Code
     - Meaning
   * - NONE
     - 0
     - no failure since reset
   * - TRIM_RANGE
     - 1
     - a trim beyond plus or minus 34 codes (108.8 mV), the DAC range less the room that h1 needs
   * - TRIM_RAIL
     - 2
     - a trim search ended at -128 or +127, so the offset lies beyond the DAC
   * - NO_H1
     - 3
     - no h1 code was error-free, or the chosen centre failed its confirmation
   * - OVERFLOW
     - 4
     - some trim plus or minus h1 leaves -128 to 127. Such a code is never written. With trims within 34 codes and h1 within 80, only manual overrides reach it
   * - CLOCK_LOST
     - 5
     - ck_present fell during wake-up or in READY
   * - TIMEOUT
     - 6
     - no READY within 2062 word clocks (20 us) of leaving WAIT

The registers sit on a simple synchronous bus (bus_addr[2:0], bus_write, bus_wdata[15:0], bus_rdata[15:0]). A write takes effect at the clock edge where bus_write is high, and bus_rdata returns the register addressed at the previous edge.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Contents
   * - 0
     - CTRL
     - [0] start: writing 1 restarts wake-up (reads 0). [1] manual: skip both searches and use the H1 and TRIM values written. SETTLE with cal asserted and the DCOC wait are kept. [3:2] force_en and [5:4] force_val, applied in READY of a manual wake-up
   * - 1
     - STATUS (read only)
     - [3:0] state (WAIT 0, PRESET 1, SETTLE 2, CAL 3, H1 4, READY 5, FAIL 6, DCOC 7), [4] link_ready, [5] ck_present after the synchroniser, [11:8] cause
   * - 2
     - H1
     - h1 in use, signed 8 bits (read). The manual value (write)
   * - 3 to 6
     - TRIM0 to TRIM3
     - trims of the ep, en, op and on slicers in use (read). The manual values (write)
   * - 7
     - ERRORS
     - PRBS7 bit errors counted in READY, 16 bits, saturating. Any write clears it

The PRBS7 checker seeds its own generator (x^7 + x^6 + 1) from the received line bits and locks when a whole word matches. It counts mismatched bits and drops the lock after a word with more than 4 errors.

The trim search keeps the highest code whose threshold lies below the slicer's offset. Each DAC sits half a step low while cal is asserted, so the residual offset after trim lies within half an LSB once cal is released. The dcoc loop holds the slicer input at the same DC level in cal and in operation, so the trim covers both CTLE stages.

Each threshold DAC steers 255 binary-weighted units of 0.5 uA, on devices large enough to run in strong inversion, between two 3.2 kohm loads below a shared 1.2 kohm resistor, so a code step moves the threshold by about 3.2 mV. Its unit current comes from iref and its output common mode from iref's replica of stage 2's level. In the CI run below the step reads 3.23 to 3.25 mV, within 0.23 % from 0 to 85 C and within 0.38 % over the supply, with a DNL over all 256 codes of at most 0.08 LSB and a reach of at least 409.7 mV each way. Under fixed-seed mismatch (``thr_dac_codes``, 30 samples at tt) the DNL within 48 codes of zero, where the trims and trim plus or minus h1 sit, is at most 0.30 LSB and every DAC is monotonic there. A DAC draws 183 uA at tt with a quarter of iref.

The trace below is one case of the logic bench (``make logic``, the RTL on Icarus against the bit-level model on a stored 16 dB pulse with slicer offsets of 60 to 100 mV): the state, the four trims and h1 as read from the registers.

.. image:: plots/training_trace.png

Results
-------

The figures come from five kinds of run. Rows judged by sign-off come from ``signoff run signoff/hutqal.toml`` in the CI run of a clean clone of commit 1e72df9. The design has changed since that run in the bias start-up, and the benches in how they place the sampling clocks and search the raw offsets. In the CI run of commit 9d08e17, whose figures the README's results table carries, the peaking figures moved by at most 0.07 dB, the wake-up at ff from 13.0 to 13.8 us, the model's error against the transistor eye at ff from 2.1 to 1.7 %, the range of raw offsets to 6.8 to 27.9 mV, and the other figures of the README's table by at most one unit in their last printed digit; the power-up rows below are new. The short cable's whole lane, the lane after control tokens and the supply split come from ``make lane-short``, ``make blanking`` and ``make power-split`` (records in ``doc/runs/lane_short.txt``, ``doc/runs/blanking.txt`` and ``doc/runs/power_split.txt``), and the loss sweep from ``make sweep`` (``doc/runs/sweep_tt.txt``, ``sweep_ss.txt`` and ``sweep_ff.txt``). In every lane run Vctrl comes from the detector on the clock lane, the sampling phase from the model at the corner and the codes from the logic trained against that model.

The records of ``make lane-short`` and ``make blanking`` were made on the design of commit 9219353, whose settled Vctrl and DAC step at each corner are those of the present design, but before the threshold DAC's 0.5 uA units, which add 0.4 pJ a bit, and before the lane bench's shorter cable delay, which holds Vctrl at its settled level while bits are compared. They have not been run again. The records of ``make power-split`` and ``make sweep`` are not. They were made before the clock lane took the vector fit of its cable and before settling runs stopped once Vctrl had held. Their detector settled the ladder for 3.5 us (6.05 us in the sweep) at a 200 ps step limit, which put Vctrl about 4 mV higher on the 16 dB cable at tt than the present benches do (design notes, Loss detector). They were also made before the dcoc loop, iref and the 3.2 mV DAC, and before the model's pulses were fitted at full swing, so their trained codes, eyes and supply split belong to that earlier design. They have not been run again.

Schematic figures are transistor simulations in ngspice, with the slicer pair's extraction in place of its schematic where marked "extracted pair". Model figures come from the Python model fed with the same corner's block simulations, and logic figures from the RTL on Icarus against the model. Each lane run compares 160 bits and each short-cable run 142 bits. These are short runs and prove no low error rate.

Long cable (16 dB)
~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - Bench and source
   * - PRBS7 errors (bits compared)
     - 0 (at least 127 bits)
     - 0 (160)
     - 0 (160)
     - 0 (160)
     - lane, schematic, extracted pair
   * - CTLE eye with h1 removed
     - at least 60 mV at ss
     - 264 mV
     - 283 mV
     - 233 mV
     - lane, schematic, extracted pair
   * - Eye width at 60 mV
     -
     - 383 ps
     - 342 ps
     - 419 ps
     - lane, schematic, extracted pair
   * - Sampling phase less the eye's centre
     -
     - -5 ps
     - -8 ps
     - +3 ps
     - lane, schematic, extracted pair
   * - h1 trained (DAC code)
     -
     - -26 mV (-8)
     - -16 mV (-5)
     - -26 mV (-8)
     - lane, logic on the corner's model
   * - Wake-up to link ready
     - at most 20 us
     - 13.4 us
     - 13.4 us
     - 13.0 us
     - lane, logic on the corner's model
   * - Energy per bit
     - at most 25 pJ at tt
     - 17.2 pJ
     - 15.2 pJ
     - 20.0 pJ
     - lane, schematic, extracted pair
   * - Settled Vctrl
     -
     - 0.927 V
     - 0.934 V
     - 0.916 V
     - lane, schematic, extracted pair
   * - Vctrl deviation while bits are compared
     - at most 5 %
     - 0.24 %
     - 0.24 %
     - 0.27 %
     - lane, schematic, extracted pair
   * - Peaking less cable loss
     - within 3 dB
     - +0.38 dB
     - +0.03 dB
     - -0.35 dB
     - detector, schematic
   * - Vctrl settling to 5 % after preset
     - at most 2 us
     - 0.96 us
     - 1.43 us
     - 0.64 us
     - detector, schematic
   * - Model eye at the lane's phase, h1 and bits
     -
     - 284 mV
     - 309 mV
     - 238 mV
     - lane, model
   * - Model against transistor eye
     - at most 20 %
     - 7.7 %
     - 9.1 %
     - 2.1 %
     - lane
   * - Model eye with h1 removed at the model's phase
     - at least 60 mV at ss
     - 280 mV
     - 300 mV
     - 240 mV
     - model
   * - Margin at 1e-12, estimate (stretch)
     - at least 30 mV
     - 228 mV
     - 145 mV
     - 202 mV
     - model
   * - 18 dB cable, worst-case eye (stretch)
     - open at ss
     - 215 mV
     - 220 mV
     - 171 mV
     - model

Short cable (4 dB)
~~~~~~~~~~~~~~~~~~

The row of the specification on this cable is the short bench's eye: PRBS7 through the 4 dB cable into the termination, pads and both CTLE stages loaded by the four slicers, with Vctrl from the detector on the clock lane in the same deck. Its phase is the one of the largest eye, found by sampling the recorded output again across the bit, and its h1 is the least-squares share of the previous bit at that phase. CI judges the row at ss, and the ss figures come from the CI run above. The tt and ff figures of the same bench come from ``signoff sim signoff/hutqal.toml short --corner tt,ff``, run before the clock lane took the vector fit of its cable and not run again.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - Bench and source
   * - CTLE eye with h1 removed, Vctrl from the detector
     - at least 150 mV at ss
     - 280 mV
     - 319 mV
     - 259 mV
     - short, schematic, extracted pair
   * - Eye width at 60 mV, same run
     -
     - 538 ps
     - 526 ps
     - 542 ps
     - short, schematic, extracted pair
   * - PRBS7 errors (bits compared)
     -
     - 0 (160)
     - 0 (160)
     - 0 (160)
     - make lane-short, schematic, extracted pair
   * - CTLE eye with the DFE's h1 removed
     -
     - 274 mV
     - 321 mV
     - 243 mV
     - make lane-short, schematic, extracted pair
   * - Eye width at 60 mV
     -
     - 536 ps
     - 522 ps
     - 539 ps
     - make lane-short, schematic, extracted pair
   * - h1 trained (DAC code)
     -
     - +10 mV (3)
     - +10 mV (3)
     - 0 mV (0)
     - make lane-short, logic on the corner's model
   * - Wake-up to link ready
     - at most 20 us
     - 13.8 us
     - 13.2 us
     - 12.8 us
     - make lane-short, logic on the corner's model
   * - Energy per bit
     - at most 25 pJ at tt
     - 17.1 pJ
     - 15.2 pJ
     - 20.0 pJ
     - make lane-short, schematic, extracted pair
   * - Settled Vctrl
     -
     - 0.614 V
     - 0.606 V
     - 0.626 V
     - make lane-short, schematic, extracted pair
   * - Vctrl deviation while bits are compared
     - at most 5 %
     - 1.3 %
     - 1.1 %
     - 1.7 %
     - make lane-short, schematic, extracted pair
   * - Peaking less cable loss
     - within 3 dB
     - +0.21 dB
     - +0.44 dB
     - +0.56 dB
     - detector, schematic
   * - Vctrl settling to 5 % after preset
     - at most 2 us
     - 0.92 us
     - 1.42 us
     - 0.59 us
     - detector, schematic
   * - Model eye at the lane's phase, h1 and bits
     -
     - 288 mV
     - 343 mV
     - 262 mV
     - make lane-short, model
   * - Model against transistor eye
     -
     - 5.1 %
     - 7.0 %
     - 8.0 %
     - make lane-short
   * - Model eye with h1 removed at the model's phase
     -
     - 290 mV
     - 343 mV
     - 265 mV
     - model
   * - Margin at 1e-12, estimate
     -
     - 239 mV
     - 190 mV
     - 224 mV
     - model

On the short cable the logic trains h1 at codes 3, 3 and 0 at tt, ss and ff, where the model's own h1 is +7.0, +8.7 and +1.2 mV.

At the same phase, h1 and bits the model's eye lies 5.1, 7.0 and 8.0 % above the transistor eye at tt, ss and ff, within the 20 % that the specification holds on the long cable. The short cable's own row is the short bench's transistor eye. On this cable the CTLE stages limit, because Vctrl is lowest there, so M3,4 carry little tail current while the pins see their largest signal. The model therefore fits the short cable's pulse at full swing, as it does the long cable's. The small-signal pulse of the .ac response, which it took before, overestimated this eye by 22 to 29 %.

Both cables
~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - Bench and source
   * - Worst slicer offset after trim, released at full boost with the dcoc loop settled (30 samples)
     - at most 10 mV
     - 0.21 to 1.88 mV
     -
     -
     - offset, schematic, extracted pair
   * - Worst slicer offset before trim, same samples (stretch)
     -
     - 6.6 to 27.4 mV
     -
     -
     - offset, schematic, extracted pair
   * - Worst slicer offset with the trim made at 0 C and used at 85 C, and the reverse (3 samples)
     - at most 10 mV
     - 1.19 to 4.73 mV
     -
     -
     - offset_temperature, schematic, extracted pair
   * - Peaking less cable loss under mismatch, 4 samples on 4 and 16 dB
     - within 3 dB
     - -1.66 to +1.08 dB
     -
     -
     - detector, schematic
   * - Hold node below vdd, worst cable
     - at least 0.3 V
     - 0.52 V
     - 0.57 V
     - 0.48 V
     - detector, schematic
   * - CTLE output noise to 5 GHz
     -
     - 0.95 mV rms
     - 1.07 mV rms
     - 0.87 mV rms
     - model, schematic .noise
   * - CTLE boost at full Vctrl, 825 MHz over 25.8 MHz
     - at least 18 dB
     - 20.9 dB
     - 20.5 dB
     - 20.5 dB
     - ctle_boost, schematic
   * - Stage 1 compression at 0.5 V differential
     - at most 1 dB
     - 0.45 dB
     - 0.43 dB
     - 0.33 dB
     - ctle_dc, schematic
   * - Slicer clock to dout, 5 mV overdrive
     - at most 500 ps
     - 566 ps
     - 725 ps
     - 429 ps
     - slicer_tran, extracted pair (row unmet)
   * - ck_present after a parked clock / a pulled cable
     - at most 1 us
     - 83 / 179 ns
     - 106 / 239 ns
     - 60 / 124 ns
     - ck_detect_tran, schematic

The offset bench trims with a balanced input and stage 1 in cal, so its figures hold for either cable. The margin at 1e-12 is an estimate from the model. It takes the 10 mV offset_trimmed limit as the trimmed offset, 2 ps rms of clock jitter, the measured sensitivity of the extracted slicer (7.9, 59.1 and 3.2 mV at tt, ss and ff, the overdrive that decides within 350 ps) and the CTLE noise above, each to 7.03 sigma where it is random.

DC content and blanking
~~~~~~~~~~~~~~~~~~~~~~~

The dcoc loop stays closed in operation, with its high-pass corner at 268 to 460 kHz, so it removes the DC content of the data as well as the offsets. A display link's data characters are DC-balanced, but its blanking is not. The control tokens for C1 = 1 carry 4 or 6 ones in 10, and on the first data channel they can last a whole blanking period. The loop then settles on the tokens' mean, and when active data resume the data sit off the threshold by the fraction of that mean that the front end passes. The shift decays with the loop's settling, within about 1.4 us.

The model takes the shift from the front end at the corner's settled Vctrl: the pins' DC level of a held symbol times the front end's gain at 10 MHz, above the loop's corner and below the CTLE's zero, times the tokens' imbalance of 0.2. The shift costs the margin and the eye about the threshold twice its value, as an offset does. The short cable's margin takes the CTLE noise at the long cable's Vctrl.

.. list-table::
   :header-rows: 1

   * - Figure
     - Cable
     - tt
     - ss
     - ff
     - Source
   * - Shift of the data after tokens of 6 ones in 10 (4 ones in 10 give the same, positive)
     - 16 dB
     - -32.5 mV
     - -37.2 mV
     - -29.3 mV
     - model
   * -
     - 4 dB
     - -36.3 mV
     - -40.9 mV
     - -32.8 mV
     - model
   * - Eye with h1 removed, less twice the shift
     - 16 dB
     - 214.9 mV
     - 225.2 mV
     - 181.9 mV
     - model
   * -
     - 4 dB
     - 217.5 mV
     - 260.7 mV
     - 199.6 mV
     - model
   * - Margin at 1e-12, estimate, without / with the shift
     - 16 dB
     - 228.5 / 163.6 mV
     - 145.3 / 70.8 mV
     - 202.7 / 144.1 mV
     - model
   * -
     - 4 dB
     - 239.4 / 166.8 mV
     - 190.1 / 108.3 mV
     - 224.3 / 158.6 mV
     - model
   * - Ones in a long stream that leave 30 mV of margin
     - 16 dB
     - 20 to 80 %
     - 35 to 65 %
     - 21 to 79 %
     - model
   * -
     - 4 dB
     - 22 to 78 %
     - 31 to 69 %
     - 21 to 79 %
     - model
   * - Eye centre against the threshold after tokens of 6 ones in 10
     - 16 dB
     - -29.4 mV
     - -31.3 mV
     - not run
     - lane_blanking, schematic, extracted pair
   * -
     - 4 dB
     - -36.4 mV
     - -41.1 mV
     - not run
     - lane_blanking_short, schematic, extracted pair
   * - PRBS7 errors right after the tokens (bits compared)
     - 16 dB
     - 0 (188)
     - 0 (188)
     - not run
     - lane_blanking, schematic, extracted pair
   * -
     - 4 dB
     - 0 (172)
     - 0 (172)
     - not run
     - lane_blanking_short, schematic, extracted pair

The slice therefore tolerates a long stream of 35 to 65 % ones, the slow corner on the 16 dB cable setting the bound, with the margin estimate at 30 mV or more. The control tokens of a blanking period lie well inside it. The model figures come from ``signoff sim signoff/hutqal.toml model --corner tt,ss,ff`` (schematic blocks, extracted pair for the slicer sensitivity). The transistor figures come from ``make blanking`` (``doc/runs/blanking.txt``), where the pins rest at the tokens' mean before the first edge, so the loop starts settled there, and six tokens are followed at once by PRBS7, whose bits alone are compared. These are short runs and prove no low error rate.

Where the power goes
~~~~~~~~~~~~~~~~~~~~

The energy figure is the average power of vdd plus a third of vdd_det over whole words, divided by 1.65 Gb/s. The clock-pin termination on vdd_ckterm is reported and not counted. The split below comes from ``make power-split``, a run of the whole receiver behind both cables in which each block group of the data lane has its own supply source. Its totals agreed with the lane runs of the same design within 0.05 pJ.

.. list-table::
   :header-rows: 1

   * - Power (mW)
     - 16 dB tt
     - 16 dB ss
     - 16 dB ff
     - 4 dB tt
     - 4 dB ss
     - 4 dB ff
   * - Data-pin termination
     - 17.15
     - 15.14
     - 19.36
     - 17.78
     - 15.65
     - 20.13
   * - CTLE, both stages
     - 6.23
     - 5.56
     - 7.93
     - 6.26
     - 5.59
     - 7.98
   * - Clock buffers and divider
     - 1.47
     - 1.35
     - 1.62
     - 1.47
     - 1.35
     - 1.62
   * - Slicer pairs
     - 1.01
     - 0.91
     - 1.11
     - 0.99
     - 0.89
     - 1.09
   * - Threshold DACs
     - 0.54
     - 0.48
     - 0.68
     - 0.54
     - 0.48
     - 0.68
   * - Bias
     - 0.40
     - 0.37
     - 0.51
     - 0.40
     - 0.37
     - 0.51
   * - Deserialisers
     - 0.39
     - 0.36
     - 0.42
     - 0.35
     - 0.33
     - 0.39
   * - Detector (a third counted)
     - 0.36
     - 0.32
     - 0.45
     - 0.30
     - 0.27
     - 0.38
   * - Energy per bit (pJ)
     - 16.55
     - 14.71
     - 19.26
     - 16.91
     - 15.00
     - 19.71
   * - Clock-pin termination, not counted
     - 17.15
     - 15.14
     - 19.36
     - 17.78
     - 15.65
     - 20.13

The termination takes two thirds of the energy. Its power follows the transmitter's 10 mA average per pin, not the slice, and it is higher on the short cable because the pins swing further from vdd. The record predates the threshold DACs' 0.5 uA units. thr_dac_dc now reads 183, 168 and 219 uA at tt, ss and ff for each DAC with a quarter of iref, against 89, 83 and 107 uA for the earlier DAC, so the four draw about 0.68 mW more at tt, which matches the 0.40 pJ a bit that the lane's energy rose by in the CI run (17.15 against 16.75 pJ).

Loss sweep
~~~~~~~~~~

``make sweep`` runs the cable from 4 to 18 dB in 2 dB steps at tt, ss and ff. At each loss it settles the detector, measures the peaking from the settled hold and runs the model at that Vctrl, with the extracted slicer pair's sensitivity. It also runs the whole transistor lane at 4, 10, 16 and 18 dB at tt. Every run of the sweep ended without error, and every loss at every corner has an open model eye and a positive margin.

.. image:: plots/sweep.png

.. list-table::
   :header-rows: 1

   * - Loss
     - Vctrl tt / ss / ff
     - Peaking less loss tt / ss / ff
     - Model eye tt / ss / ff
     - Margin at 1e-12, estimate, tt / ss / ff
     - Lane at tt, errors (bits), eye
   * - 4 dB
     - 0.620 / 0.613 / 0.633 V
     - +0.38 / +0.67 / +0.68 dB
     - 376 / 444 / 333 mV
     - 329 / 294 / 298 mV
     - 0 (160), 255 mV
   * - 10 dB
     - 0.753 / 0.750 / 0.763 V
     - +0.60 / +0.48 / +0.50 dB
     - 355 / 404 / 305 mV
     - 309 / 251 / 268 mV
     - 0 (160), 264 mV
   * - 16 dB
     - 0.931 / 0.940 / 0.924 V
     - +0.42 / +0.15 / -0.31 dB
     - 310 / 323 / 267 mV
     - 259 / 166 / 227 mV
     - 0 (160), 246 mV
   * - 18 dB
     - 0.984 / 0.996 / 0.968 V
     - -0.26 / -0.56 / -1.19 dB
     - 278 / 281 / 241 mV
     - 227 / 121 / 201 mV
     - 0 (160), 239 mV

The model's eye is taken at its own phase with its own h1, and the lane's eye at the phase where the slicers sampled with the h1 that the logic trained. At 4 and 10 dB the logic trains h1 at code 0, where the model's h1 is -23 and -42 mV, so the lane's eye there lies below the model's by about twice that h1, and further at 4 dB, where the model of that time still took the small-signal pulse. The sweep settled the detector before the clock lane took its vector-fit cable, and for longer at a coarser step than the detector bench now does, so its peaking figures differ from that bench's by up to 0.22 dB.

Power-up
~~~~~~~~

Bench startup ramps vdd, vdd_det, vdd_ckterm and the transmitters' supply together from 0 V, with no operating point, over 1 us and over 1 ms, holds them for 20 us and compares the bias core's current, iref's branch current and the gates of both start-up devices with the operating point at the same supply and temperature. It runs the bias block as placed in the receiver (each output into 10 kohm) and the whole receiver, with the transmitters idle at their balanced level, the sampling clocks stopped and the codes at zero, at each crossing of 1.71 and 1.89 V with 0 and 85 C. In the clean-clone CI run of commit 9d08e17 (schematic, extracted pair in the receiver) the bias core ends within 0.0038 % of its operating point at tt, ss and ff (rows bias_startup, at most 1 %, and bias_startup_gate, at most 10 mV), iref within 0.0001 % (row iref_startup, at most 1 %) and the bias start-up gate within 0.091 mV. The receiver's supply current ends within 1.03 % of its operating point, a figure reported with no row. ``make startup-dip`` (``doc/runs/startup_dip.txt``, schematic, outside CI) adds a 30 us drop of the supply to 0 V after the 1 us ramp and runs at sf and fs and at the slow and fast processes with their passives: the bias core ends within 0.0052 %, iref within 0.0026 % and the start-up gate within 0.029 mV.

Other runs
~~~~~~~~~~

The block benches were also run once at crossed corners (slow and cold, fast and hot at 1.71 V, and the passives' corner against the transistors'), outside CI, by ``make crossed``. The record is in ``doc/runs/crossed_corners.txt``.

The drawn slicer pair misses its clock-to-dout row at tt and ss. It stands in ``signoff/pending``, with its attempts in doc/design-notes.rst. The offset figures above come from the clean-clone CI run of commit 9219353, which gave the same values as the runs of commits a3b36c4 and 6146e89.

Logic implementation
--------------------

The logic goes through the stock OpenROAD flow for sky130hd (``flow/run.py``, bench flow, ``make flow``) at 103.125 MHz. Synthesis maps against the slow Liberty, and the flow repairs timing at the slow and fast corners together. The figures below are from the clean-clone CI run of commit 9219353. The bench then times the routed design with one corner loaded at a time, from the final extraction, with a derate of 5 % on every cell and net (early 0.95, late 1.05). The kit has no Liberty at 1.71 V and 85 C or at 1.89 V and 0 C, so the slow corner is ss at 1.60 V and 100 C and the fast corner ff at 1.95 V and -40 C.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Value
   * - Worst setup slack, slow corner
     - at least 0
     - +0.24 ns
   * - Worst hold slack, slow corner
     - at least 0
     - +0.55 ns
   * - Worst setup slack, fast corner
     - at least 0
     - +4.41 ns
   * - Worst hold slack, fast corner
     - at least 0
     - +0.16 ns
   * - Derate applied
     - at least 5 %
     - 5 %
   * - Detailed-route violations
     - 0
     - 0
   * - Antenna violations
     - 0
     - 0
   * - Standard cells (no fill, tap or decap) and their area
     -
     - 3064 cells, 27700 um2
   * - Die
     -
     - 256 x 256 um, 35 % core utilisation

ck_present enters through a two-flop synchroniser and rst_n only clears the reset synchroniser, so both are false paths from their ports, with the reason beside each in ``flow/hutqal.sdc``. The released reset is timed as a clocked path (recovery and removal). The word input counts its delay from the clock port, because the deserialiser's word register is clocked by word_clk ahead of this block's clock tree. There is no multicycle path.

The setup slack at the slow corner is small. The worst path runs from the sequencer's state into its counter, and the PRBS checker's count of wrong bits reaches the sequencer and the error counter in one cycle (doc/design-notes.rst, Logic implementation).

Plots
-----

The eye below is the CTLE output of the lane bench at tt on the 16 dB cable, with the detector's Vctrl and the codes that the logic found against the model. The left panel shows the output around each sampling edge, and the right panel each sample with h1 taken off, for every bit of the record.

.. image:: plots/eye_16db_tt.png

The same view of the lane on the 4 dB cable at ss, from a run of ``make lane-short`` older than its record above. There the logic trained h1 at code 0, so the right panel shows the samples as they reach the slicers.

.. image:: plots/eye_4db_ss.png

The cable model's insertion loss and its 16 dB pulse response, checked against an FFT of its S21, are shown below.

.. image:: plots/channel_loss.png

The slicer pair as drawn by ``layout/dfe_slice.tcl`` (30.8 x 18.4 um):

.. image:: plots/layout_dfe_slice.png
