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

RESULTS_DATASHEET

Long cable at tt
----------------

The eye below is the CTLE output of the lane bench at tt on the 16 dB cable, with the detector's Vctrl and the codes that the bench chose from the pulse response. The left panel shows the output around each sampling edge, and the right panel each sample with h1 taken off, for every bit of the record.

.. image:: plots/eye_tt.png

The cable model's insertion loss and its 16 dB pulse response, checked against an FFT of its S21, are shown below.

.. image:: plots/channel_loss.png
