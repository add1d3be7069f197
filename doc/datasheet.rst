Hutqal receiver slice datasheet
===============================

Hutqal receives one 1.65 Gb/s NRZ data lane of a TMDS-style display link and delivers it as a 16-bit word at 103.125 MHz. It also carries the loss detector on the forwarded 165 MHz clock lane, whose Vctrl sets the CTLE of this lane and of the two other data lanes. The cable may be 4 dB to 16 dB at 825 MHz, and the slice opens it with no data-driven adaptation.

Every figure below is from a schematic simulation in ngspice with the kit's device models, junction areas and estimated wire capacitance. None comes from an extracted layout, because no block is drawn yet. Each figure names the bench that made it. Rows that are not met or not measured yet stand in ``signoff/pending``.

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
     - stage 1 steers its signal current into its dummy pair, so stage 2 and the slicers see equal inputs
   * - rst
     - in
     - holds the word-clock divider, high for at least four ck0 periods
   * - force_en[1:0], force_val[1:0]
     - in
     - per phase (0 even, 1 odd), force the DFE select so one slicer is observed
   * - code_ep, code_en, code_op, code_on [7:0]
     - in
     - threshold codes, two's complement, one per slicer (trim plus h1 into the a slicers, trim minus h1 into the b slicers)
   * - word[15:0], word_clk
     - out
     - even bits in word[7:0], odd bits in word[15:8], 16 consecutive line bits per word; the oldest bit is in word[8]
   * - vdd, vdd_det, vdd_ckterm, vss
     - supply
     - data lane, detector, clock-pin termination, ground

Results
-------

The figures come from one ``signoff run signoff/hutqal.toml`` of the committed design. The lane rows are for the 16 dB cable, with Vctrl from the detector, the sampling phase and h1 chosen from the receiver's own pulse response, and zero trim.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - Bench
   * - PRBS7 errors (bits compared)
     - 0 (at least 127 bits)
     - 0 (160)
     - 0 (160)
     - 0 (160)
     - lane
   * - CTLE eye with h1 removed
     - at least 60 mV at ss
     - 244 mV
     - 240 mV
     - 213 mV
     - lane
   * - h1 applied (DAC code)
     -
     - -6 mV (-3)
     - +22 mV (+9)
     - -9 mV (-4)
     - lane
   * - Energy per bit
     - at most 25 pJ at tt
     - 16.2 pJ
     - 14.4 pJ
     - 18.9 pJ
     - lane
   * - Settled Vctrl, 16 dB cable
     -
     - 0.916 V
     - 0.892 V
     - 0.934 V
     - lane
   * - Vctrl deviation while bits are compared
     - at most 5 %
     - 2.9 %
     - 2.3 %
     - 2.9 %
     - lane
   * - Peaking less cable loss, 4 / 10 / 16 dB
     - within 3 dB
     - +0.14 / +0.32 / -0.03 dB
     - +0.03 / -0.27 / -1.16 dB
     - +1.03 / +0.93 / -0.19 dB
     - detector
   * - Vctrl settling after preset, worst cable
     - at most 2 us
     - 0.96 us
     - 1.45 us
     - 0.62 us
     - detector
   * - Hold node below vdd, worst cable
     - at least 0.3 V
     - 0.55 V
     - 0.61 V
     - 0.51 V
     - detector
   * - Stage 1 compression at 0.5 V differential
     - at most 1 dB
     - 0.44 dB
     - 0.41 dB
     - 0.32 dB
     - ctle_dc
   * - Slicer clock to dout, 5 mV overdrive
     - at most 500 ps
     - 309 ps
     - 426 ps
     - 235 ps
     - slicer_tran
   * - ck_present after a parked clock / a pulled cable
     - at most 1 us
     - 83 / 179 ns
     - 106 / 239 ns
     - 60 / 124 ns
     - ck_detect_tran

The energy figure is the average power of vdd plus a third of vdd_det over whole words, divided by 1.65 Gb/s. At tt, vdd carries 26.6 mW, of which 17.2 mW is the data-pin termination. The clock-pin termination draws 17.2 mW from vdd_ckterm, which is reported and not counted.

Under fixed-seed mismatch of every device (4 samples at tt on the 4 and 16 dB cables, row peaking_mismatch) the peaking error reaches -5.4 dB, outside the 3 dB window. This is open.

Not measured yet: the short-cable eye, the trimmed and raw slicer offsets, the model's eye and its agreement with the transistors, wake-up time, and every figure of the logic and its flow. They stand in ``signoff/pending``.

Long cable at tt
----------------

The eye below is the CTLE output of the lane bench at tt on the 16 dB cable, with the detector's Vctrl and the codes that the bench chose from the pulse response. The left panel shows the output around each sampling edge, and the right panel each sample with h1 taken off, for every bit of the record.

.. image:: plots/eye_tt.png

The cable model's insertion loss and its 16 dB pulse response, checked against an FFT of its S21, are shown below.

.. image:: plots/channel_loss.png
