Design notes
============

Failures met while designing the first cut, each with its cause and the fix. Figures come from schematic simulations at the corner named.

Cable model
-----------

- The first cable model gave a negative delay (-28.5 ns). The T line had been put in the S21 calculation as a factor exp(-jwt) on the whole ABCD matrix, which turns into exp(+jwt) in S21. The lossless line now has its own ABCD matrix.
- The 10 to 18 dB cables would not build, because the shunt C of the ladder went negative. The dielectric branches carry capacitance of their own (about 0.54 pF/m), which was more than a 0.4 ns ladder holds. The ladder delay now scales with the cable, at 1 % of its delay, so its C stays about twice the branch C at 825 MHz.
- A short ladder is RC-like at low frequency and reads about 0.5 dB less loss than a distributed line. Its own S21 is therefore the reference for length, loss and the pulse check, and the cable is not claimed to match a physical line above 825 MHz (it reads 0.9 dB high at 1.65 GHz on the 16 dB cable).

Measurement code
----------------

- Peaking read 0.2 dB off on a known 12 dB signal, because each tone was measured over its own whole-period window and the low tone leaked into the high one. Both tones now share one window of whole low-tone periods, and the high tone must be a multiple of the low one.
- A measurement window given as exactly the record's ends was refused as outside the record, through rounding of the last time point. The window check allows 1e-9 of the record length.
- A sub-step shift of a test pulse moved the chosen phase by up to one time step less than the shift, because sampling blunts a sharp peak. The phase search is stated to be exact to one time step of the pulse record.

CTLE, termination and bias
--------------------------

- In cal the output common mode rose 20 mV, because the dummy tail sat at 0.28 V with its sinks near triode. The dummy gates got their own bias 0.15 V below vdd, with L = 0.35 um and 300 ohm degeneration, which leaves 0.39 V on the tail.
- Cal left about 30 uA in M3,4, because the current-subtracting mirror never nulls exactly, and high-frequency data leaked through. A switch now pulls the M3,4 tail bias to ground in cal.
- With every tail off, stage 1 still passed data at -32 dB at 825 MHz through the gate-drain overlap of M1 and M3. Cross-coupled 10 fF MIM capacitors from each input to the opposite output cancel it to -42.5 dB.
- ngspice draws one mismatch sample per instance, so an m = N group showed the sigma of one unit and offsets came out about twice too large. The groups carry mult = N too, which scales only the mismatch. Single nf = N devices were not used, because they moved mirror ratios by 13 %.
- At L = 0.15 um the undegenerated M3,4 pair dominated the untrimmed offset at high boost. L went to 0.2 um. A larger pair pulled the stage 1 output pole to 1.2 GHz at ss, so M1 and the dummy pair were made smaller instead to keep 2.17 GHz at ss.
- The first cut had a two-stage DC gain of 0.12 and only 0.1 dB of compression, far more degeneration than linearity needs. The degeneration came down from 1.4 kohm to 0.9 kohm, and M3,4 were retuned to keep 18 dB of peaking.

Slicers and threshold DACs
--------------------------

- A select latch that opened on the rising clock briefly applied the new select to the previous decisions, and this glitch 50 ps after the edge broke the deserialiser's hold whenever the two slicers disagreed. dout is now written only by the decision pulses, which exist only during evaluation, and it is itself the latch node with a clocked keeper.
- In a 5 mV decision both StrongARM outputs sag to about 0.9 V before they split, which half-triggers ordinary gates. NOR gates with two series PMOS devices (low trip point) reject the sag and apply the select in the same stage.
- A latch written only from the NMOS side needed its keeper PMOS to flip the other node, so the zero path took 150 ps at tt. Writing dout high and low directly brought it to about 86 ps. The direct zero write then left only 15 ps of hold margin, and two inverters on the zero pulses balance the edges for 84 ps.
- The input pair at 2/0.15 um and the latch pair at 0.15 um gave a raw offset sigma of 30 mV, because the kit's mismatch grows steeply at the shortest length and the latch mismatch reaches the input almost undivided. An input pair of 3/0.3 um and a latch of 3/0.2 um give 11 mV, for about 55 ps more at ss.
- Kickback through the CTLE's 400 ohm output shrinks the input differential but not the stiff DAC outputs, so thresholds read 9 to 10 % high. The DC LSB was lowered by 5 % to centre the threshold at the slicer.
- Offset-binary steering left half an LSB of offset at code 0. One always-on unit into thp removes it. Unequal switch source voltages left 0.65 mV more, which longer units (4 um) and wider switches for the upper bits brought to 0.2 mV.
- The DC operating point could leave dout near mid-rail. The benches set a nodeset of 0 V on each dout.

Clock buffer, deserialisers and divider
---------------------------------------

- ck0b lagged ck0 by 40 to 60 ps, because the complement passed one more stage behind a predriver slowed by the large final stage. The complement now has its own three light stages from the input pin, and the skew is 13 to 20 ps.
- The buffer first drew 1.78 mW, because the TSPC clocked devices put about 40 fF on each deserialiser's clock. Minimum-width clocked devices halved that load with no loss of timing at ss.
- Above 1.2 GHz at ss the odd half of the word shifted by one bit, because the divider's falling edge took 345 ps and the ck180 deserialiser saw word_ck move half a period before it sampled. A stronger precharge stage, NOR and buffer cut the delay to 290 ps, which moves the limit above 1.25 GHz.
- The deserialiser bench first reported no errors with word_ck stuck, because a failed measure keeps its old value. The bench now presets the edge time, counts a missing word_ck edge as an error and prints the count before any measure that can fail.

Loss detector
-------------

- The first vctrl_amp had a gain of 1.6 where about 5 was needed, because regular PMOS diode loads need about 1.36 V at 20 uA and pushed the input pair into triode. Low-threshold PMOS loads with L = 4 um fixed it.
- With PMOS hold diodes the hold settled slowly, because they take 58 to 70 mV per e-fold and the time constant is that slope times the clock period over the allowed droop. Low-threshold NMOS diodes (about 36 mV per e-fold) returning through the follower fixed it.
- At ss on the 4 dB cable the hold settled in 1.86 us, close to the limit, because the follower's output resistance softened the diode law to 52 to 60 mV per e-fold. A wider follower and half the hold capacitor and bleed bring it to 1.32 us.
- With L = 1 um the output mirrors' resistance was close to the 100 kohm load and cost about 30 % of the gain. L = 4 um fixed it.
- Setting the amplifier's mid-scale from a vdd divider moved it about 4 % low at ss, the wrong way for the CTLE. A replica of the ctle_stage Vctrl device at a bias-derived current replaced it, so the mid-scale tracks the CTLE over corners.
- A linear map from hold level to Vctrl left 2.9 dB too much peaking on the 10 dB cable at tt, because the loss-to-k curve and the CTLE's peaking-to-Vctrl curve bend the same way. A knee that doubles the gain above vbh = vref fixes it. The first knee rectified a 10 uA difference current, and mirror mismatch moved it by about 20 mV, so it now compares a 4 uA pair against a 4 uA copy.
- Under fixed-seed mismatch at tt (4 samples on each of the 4 and 16 dB cables) 4 of 8 samples read more than 3 dB low, the worst by 5.4 dB, with Vctrl 0.76 V against 0.92 V. The amplifier's gain of 3.6 to 7.2 turns a few tens of millivolts of offset between vbh and vref into that much Vctrl. It is not fixed yet. The followers, diodes and amplifier inputs must be sized for matching, or the offset trimmed.
- A DC comparator of the pin difference reported a parked clock (1 V differential) as present. ck_detect now AC-couples each pin into a peak follower, so a parked clock and a pulled cable both read as absent.

Lane bench
----------

- The first pulse responses gave a peak-distortion eye of 71 mV where the lane later showed 277 mV, because the slicers' kickback at every sampling edge sat in each cursor after a plain baseline was taken off. The idle line is now folded over two UI before the pulse arrives and subtracted as a periodic pattern, and the pulse is 2 mA instead of 1 mA.
- The first whole-lane run at tt did not finish within 40 minutes. The time step was held at 5 ps through the 117 ns of cable delay, and the ladder sat before the delay line, so it moved with every transmitted edge. The delay line now comes first, the sampling clocks start 40 UI before the first bit arrives, and the step is limited to 40 ps with KLU, so the tt lane takes about 17 CPU minutes.
- With the hold started at its settled level, Vctrl sat 6.7 % high while bits were compared at tt, because the bleed lifts the hold at about 97 kV/s while the pins sit balanced for the cable's delay. The hold now starts lower by that drift times the clock's arrival time, so it meets the clock at its settled level.
