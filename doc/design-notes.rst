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
- At low boost the M3,4 current is a difference of two 20 uA copies, so the steering mirrors' mismatch moved the 4 dB peaking by 1.6 dB at 1 sigma under the detector's mismatch run. The NMOS steering set (xnd, xnd2, xne, xt34, xtd) now uses 4/1 um units and the PMOS set 16/4 um, which halves it, with the same currents and the same stage DC figures (``ctle_dc``: output common-mode spread 9.0, 14.8 and 9.5 mV at tt, ss and ff). The numbers are under Detector mismatch in the Loss detector section.
- The bias did not start at 1.71 V and 0 C at tt, ss or ff. After a supply ramp from 0 V with no operating point its core rested at 1.4 to 2.3 uA against 14.0 to 21.3 uA at the operating point, after a 1 us and a 1 ms ramp, alone and in the whole receiver, which then drew 12.7 to 16.0 % less supply current with every block underbiased. The start-up device joined vbp to vbn while vstart was high, which made the core a PMOS diode over an NMOS diode. At 1.71 V and cold their thresholds nearly fill the supply, so the stack rested with vbn near 0.6 V, where xmns could not pull vstart below its pull-up, and the start-up held the state that it should have left. Every deck had started from a DC operating point, which lands on the design state, and none ramped the supply. The start-up device now pulls vbp to ground while vstart is high, and the PMOS pair lifts vbn. Bench startup ramps the supplies from 0 V over 1 us and 1 ms on the bias as placed and on the whole receiver at each crossing of 1.71 and 1.89 V with 0 and 85 C (rows bias_startup, bias_startup_gate and iref_startup), and ``make startup-dip`` adds a 30 us drop of the supply to 0 V at sf, fs and the slow and fast processes with their passives. At the operating point the bias core's and iref's currents and the supply current of the startup bench moved by at most 0.003 %. The detector at ff, the lane at ff and the model at ss, run with ``signoff sim`` on the design before the repair, gave against the CI run of commit 9d08e17 the same wake-up, eyes and energy, and differed by 0.010 dB in the 10 dB peaking, 0.6 ps in the eye width at 60 mV, 0.2 mV in the margin estimate at ss and 0.09 mV in the 16 dB shift, differences of the size of ngspice's tolerances.
- A follower from vdd into vbn started the bias in every case as well, but it made the whole receiver's operating point at 1.71 V and 0 C fail Newton and both gmin steppings at ss and fall back on ngspice's transient operating point, which ramps each source by its transient form. With the supplies' ramps in that form it solved with vdd at 0 V and reported success. The pull-down on vbp converges by dynamic gmin stepping, as the earlier start-up did, at every corner and crossing tried. The startup bench holds each source's transient form at its supply while it solves the operating point, and reads v(vdd) with every result, so a solution off its supply fails the bench.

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
- The oldest bit of each word landed in word[8] and not in word[0]. Both deserialisers sampled word_ck on the rising edge of their own clock, and ck180 rises half a period after the ck0 edge that launches word_ck, so the odd word loaded half a clock before the even one. Swapping the two halves would have moved the ck180 slicers into word[7:0], away from code_ep, code_en and force_en[0], so the load timing was changed instead. sync1 now samples word_ck on the falling edge of its clock through a local inverter, and two flops retime it on the rising edge. The ck0 instance samples half a period after the launch and the ck180 instance a whole period after it, so the odd word loads one UI after the even word, after its own next shift. word[7:0] keeps the ck0 slicers and word[0] holds the oldest bit. With the old load timing ``deser_tran`` finds 10 of 10 words wrong at tt.
- The half-period crossing of word_ck has moved from the ck180 instance to the ck0 instance, and it gains the inverter delay. In ``deser_tran`` (schematic) sync1's input settles 303 ps before its clock edge at ss (377 ps at tt, 425 ps at ff). The load falls at least 786 ps after a shift and 322 ps before the next one, and the last load comes 2.41 ns before the rising edge of word_ck and the next 6.66 ns after it, over all three corners. The third flop and the inverter add about 35 uW at tt, so the deserialisers and divider draw 0.41 mW.
- The ``word_halves`` bench (schematic) runs two data lanes without a cable on PRBS7 (128 bits when these runs were made, 104 now), each with one phase forced onto its slicer a at code +127. The forced half must read zeros and the other half the line bits, at one alignment for both lanes. At tt with the earlier load timing, 23 of the 48 odd bits were wrong. With the halves swapped instead, 22 and 28 of the 48 bits of the forced halves read ones, which are the other phase's data.

Loss detector
-------------

- The first vctrl_amp had a gain of 1.6 where about 5 was needed, because regular PMOS diode loads need about 1.36 V at 20 uA and pushed the input pair into triode. Low-threshold PMOS loads with L = 4 um fixed it.
- With PMOS hold diodes the hold settled slowly, because they take 58 to 70 mV per e-fold and the time constant is that slope times the clock period over the allowed droop. Low-threshold NMOS diodes (about 36 mV per e-fold) returning through the follower fixed it.
- At ss on the 4 dB cable the hold settled in 1.86 us, close to the limit, because the follower's output resistance softened the diode law to 52 to 60 mV per e-fold. A wider follower and half the hold capacitor and bleed bring it to 1.32 us.
- With L = 1 um the output mirrors' resistance was close to the 100 kohm load and cost about 30 % of the gain. L = 4 um fixed it.
- Setting the amplifier's mid-scale from a vdd divider moved it about 4 % low at ss, the wrong way for the CTLE. A replica of the ctle_stage Vctrl device at a bias-derived current replaced it, so the mid-scale tracks the CTLE over corners.
- A linear map from hold level to Vctrl left 2.9 dB too much peaking on the 10 dB cable at tt, because the loss-to-k curve and the CTLE's peaking-to-Vctrl curve bend the same way. A knee that doubles the gain above vbh = vref fixes it. The first knee rectified a 10 uA difference current, and mirror mismatch moved it by about 20 mV, so it now compares a 4 uA pair against a 4 uA copy.
- Under fixed-seed mismatch at tt (row peaking_mismatch, 4 samples on each of the 4 and 16 dB cables) the first cut put 4 of 8 samples more than 3 dB low, the worst at -5.44 dB, with Vctrl up to 190 mV from nominal. The detector is feed-forward, so nothing corrects such an error. Most of it came from copies of 20 uA bias currents that meet a signal current of a few uA, in vctrl_amp, in ref_gen's alpha amplifier and in the CTLE's Vctrl steering. Those groups were sized up, as set out under Detector mismatch below.
- A DC comparator of the pin difference reported a parked clock (1 V differential) as present. ck_detect now AC-couples each pin into a peak follower, so a parked clock and a pulled cable both read as absent.
- The detector bench first simulated the clock lane, the cable, both CTLE stages and their tones for 6 us at a 50 ps step, which took 232, 244 and 393 CPU seconds at tt on the 4, 10 and 16 dB cables in one run of that bench on the first cut. It now settles the clock lane alone for 6.05 us after preset release, then runs the CTLE with its tones for about 0.5 us from the settled hold. The saving is small, because the clock lane and the cable's ladder take most of the old run at the step the hold needs, and the CTLE with its tones only about a fifth. The cable and its source alone took 66 of the 309 CPU seconds of a settling record on the 16 dB cable. The same bench takes 173 and 332 s on the first cut's blocks (4 and 16 dB cables at tt), and on the present blocks 176, 206 and 350 s at tt, 226, 241 and 398 s at ss and 165, 158 and 240 s at ff.
- A 500 ps step limit in the settling record saved only 8 % of the points and moved the settled Vctrl up by 10 mV on the 16 dB cable (0.926 V against 0.916 V), because the hold integrates the diode current over every clock bottom. A 100 ps limit gives 0.911 V, so the 200 ps limit of the old bench stays, with an error of about +7 mV (under 0.2 dB) on that cable.
- The clock lane's ladder set the cost of every settling run. On the 16 dB cable at tt a settling record took 32 CPU seconds with a lossless T line in place of the cable and about 120 s with the ladder (40 sections of 14 branches a leg). The clock lane now takes a vector fit (scikit-rf) of the ladder's own S-matrix behind the same T line, order 34 with 2 real poles, fitted from DC to 4 GHz. A first fit of S21 with the ladder's delay taken out missed by 0.2 to 0.7 at every order tried, because a response advanced by its whole group delay is no longer causal and stable poles cannot follow it. The delay now stays in the fit, which then misses the ladder by at most 1.7e-4 at DC and at the clock's odd harmonics, and its largest singular value stays at 1 to 12 GHz.
- scikit-rf's own SPICE synthesis writes each state on a 1 F capacitor with a resistor of minus one over the pole's real part. On the 10 dB cable a far real pole gave a resistor under 1e-12 ohm, which ngspice raised to 1e-12, and the cable's DC output read 1.33 V against the ladder's 0.87 V. The states also sat near 1e-10 V, far below the simulator's tolerances. The subcircuit is now written by the project (``channel.fitted_subckt``) with each state scaled by its pole's magnitude, so the states carry about the wave's amplitude on capacitors of one over the pole magnitude in farads and resistors of 1 to 100 ohm. In a .ac and .op check it matches the ladder to 1e-4 at DC, 165 and 825 MHz (tests/test_clock_cable.py).
- With ngspice's HSPICE compatibility mode, as signoff sets it, the settled Vctrl on the 16 dB cable at tt read 0.93055 V at the old bench's 200 ps step limit over 6 us, 0.92488 V with the ladder at a 50 ps limit and 0.92506 and 0.92543 V with the fit at 50 and 100 ps (runs made while designing). The 200 ps limit was 5.7 mV high. The settling record now runs at a 100 ps limit. Taken at 3 us past release instead of 6 us, the same record reads 1.1 mV higher, because the hold still creeps.
- The settling record ran 6.05 us past preset release although the slowest corner settles within 1.5 us. It now pauses at 3 us past release and every 0.5 us after that, and ends at the first pause at which Vctrl has stayed within 1 % of its final value (the mean over the last 1 us) for that whole microsecond. A record that has not settled by 12 us fails. In the record of the fit against the ladder (``make clock-cable``, doc/runs/clock_cable.txt) the runs ended at 3 us, and two at ss at 3.5 us.
- ``make clock-cable`` runs the detector bench on the 4, 10 and 16 dB cables at tt, ss and ff, once with the ladder and once with the fit, at the same step and settling rule. The fit's settled Vctrl lies within 0.80 mV of the ladder's and its peaking within 0.040 dB, against 2 mV and 0.1 dB allowed. A detector run on the 16 dB cable took 0.38 to 0.63 of the ladder's CPU time, and on the 4 dB cable, whose ladder has only 16 sections, 0.83 to 1.15.
- In the peaking run the hold starts lower by its drift over the clock's delay, and vctrl starts at its settled level. Vctrl first follows the lower hold and then returns with it, so the tone window opens 200 ns after the clock reaches the pins, and the bench fails if Vctrl leaves 5 % of its settled level in the window. It stays within 0.1 to 0.5 % over the corners. A mismatch sample draws its devices in netlist order, so both decks put the clock lane and the bias ahead of the CTLE. In two mismatch draws both decks gave the same vref, ref_pin and bias levels at their operating points.

- At the crossed corners (``make crossed``, recorded in doc/runs, schematic) every detector row holds, but the 16 dB peaking error reaches -2.64 dB with ss transistors and low resistors and capacitors, and +2.14 dB with ff transistors and high ones, against +0.11 and -0.29 dB at the locked ss and ff corners. The CTLE's boost at 825 MHz follows its R1 C1 high-pass, and vctrl_amp's replica follows only the Vctrl device and its resistor, so nothing in the detector tracks R1 C1. It is not mended yet. With the mismatch spread of the tt run (0.7 dB sigma on this cable) the ss, low R C crossing would likely leave the window, which is an estimate, as no mismatch was run at the crossings.

Detector mismatch
~~~~~~~~~~~~~~~~~

We move one device at a time in a DC deck of the detector chain and read the change of Vctrl (bench ``detector_offsets``, run as ``signoff sim signoff/hutqal.toml detector_offsets --corner tt``, schematic). A transistor is moved by a source in series with its gate and a resistor by its body value, and each change is scaled by that device's own sigma from the kit's mismatch coefficients: the threshold sigma is A/sqrt(W L mult) with A of 3.36, 5.46, 5.86 and 10.89 mV um for nfet, nfet_lvt, pfet and pfet_lvt. A group is the root sum of squares of its devices. The hold pins sit at the DC level that gives the cable's Vctrl, so the clocked hold is taken at its DC point. The two CTLE stages run with Vctrl forced to find the Vctrl at which their peaking equals each cable's loss (0.604 and 0.916 V at tt) and the slope there (43.6 and 26.0 dB/V). The hold column divides the Vctrl error by the amplifier's gain at that point (3.53 and 7.04). A CTLE device is read through the M3,4 current of its stage and turned into the Vctrl that would give the same current, and since it moves one stage of two, its group counts half the slope with both stages' draws added.

The first cut at tt, with 3 sigma in parentheses:

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 16

   * - Group (devices)
     - 4 dB, hold mV
     - 4 dB, peaking dB
     - 16 dB, hold mV
     - 16 dB, peaking dB
   * - vctrl_amp tails (xnb, xnt1, xnt2)
     - 13.8 (41.3)
     - 2.12 (6.36)
     - 6.8 (20.4)
     - 1.25 (3.74)
   * - CTLE Vctrl steering (xnref, xpref, xpctl, xplive, xmv, xrv, xnd, xnd2, xne, xt34, xtd)
     - 10.6 (31.8)
     - 1.63 (4.89)
     - 2.6 (7.7)
     - 0.47 (1.42)
   * - vctrl_amp output mirrors (xp1 to xp4, xn3, xn4)
     - 9.5 (28.5)
     - 1.46 (4.38)
     - 4.7 (14.0)
     - 0.86 (2.57)
   * - ref_gen alpha loads (xp1 to xp3)
     - 7.2 (21.7)
     - 1.11 (3.34)
     - 7.2 (21.6)
     - 1.32 (3.96)
   * - ref_gen alpha pair (xn1, xn2)
     - 4.3 (12.8)
     - 0.66 (1.97)
     - 4.2 (12.7)
     - 0.78 (2.33)
   * - vctrl_amp knee (xnta, xntb, xnk, xnkb, xrk, xpt, xpk, xpk2)
     - 0.0 (0.1)
     - 0.00 (0.01)
     - 3.7 (11.0)
     - 0.67 (2.01)
   * - vctrl_amp mid-scale replica (xnr, xpr, xpm, xmv, xrv)
     - 1.6 (4.9)
     - 0.25 (0.76)
     - 2.8 (8.5)
     - 0.52 (1.55)
   * - ref_gen follower (xnf)
     - 2.7 (8.0)
     - 0.41 (1.23)
     - 2.7 (8.0)
     - 0.49 (1.47)
   * - bottom_hold followers (xnfp, xnfn)
     - 1.9 (5.7)
     - 0.29 (0.88)
     - 1.9 (5.7)
     - 0.35 (1.05)
   * - ref_gen bleed copies (xnbl, xpbd, xprs)
     - 1.7 (5.0)
     - 0.25 (0.76)
     - 1.7 (4.9)
     - 0.30 (0.91)
   * - bottom_hold bleed (xnbl, xpbd, xpbl)
     - 1.4 (4.1)
     - 0.21 (0.63)
     - 1.4 (4.1)
     - 0.25 (0.75)
   * - bias core (xmn1, xmn2, xmp1, xmp2, xrs, start-up)
     - 1.8 (5.4)
     - 0.28 (0.83)
     - 0.8 (2.3)
     - 0.14 (0.43)
   * - ref_gen replica diode (xnr)
     - 1.2 (3.6)
     - 0.19 (0.56)
     - 1.2 (3.6)
     - 0.22 (0.66)
   * - vctrl_amp input pair (xn1, xn2)
     - 1.2 (3.6)
     - 0.19 (0.56)
     - 0.6 (1.8)
     - 0.11 (0.33)
   * - ref_gen mirror (xnb, xnt, xno, xns)
     - 1.2 (3.6)
     - 0.18 (0.55)
     - 1.2 (3.5)
     - 0.22 (0.65)
   * - ref_gen alpha resistors (xr1, xr2)
     - 1.1 (3.2)
     - 0.16 (0.49)
     - 1.1 (3.2)
     - 0.20 (0.59)
   * - bottom_hold follower sinks (xnb, xnsp, xnsn)
     - 0.9 (2.6)
     - 0.13 (0.40)
     - 0.9 (2.6)
     - 0.16 (0.48)
   * - bottom_hold diodes (xndp, xndn)
     - 0.9 (2.6)
     - 0.13 (0.39)
     - 0.9 (2.6)
     - 0.16 (0.47)
   * - bias outputs (xo3 to xo5)
     - 0.5 (1.4)
     - 0.07 (0.21)
     - 0.3 (1.0)
     - 0.06 (0.19)
   * - all others (xrs, xrl, the common-mode resistors, the rest of ctle_stage)
     - 0.2 (0.6)
     - 0.04 (0.11)
     - 0.1 (0.2)
     - 0.02 (0.05)
   * - total
     - 22.2 (66.5)
     - 3.41 (10.2)
     - 13.7 (41.1)
     - 2.51 (7.54)

The hold column of a CTLE group is the hold offset that would move Vctrl as far. The vctrl_amp tails, the CTLE steering and the output mirrors alone gave 3 sigma of 6.4, 4.9 and 4.4 dB on the 4 dB cable. The two largest groups share a cause. vctrl_amp's input pair is degenerated by 60 kohm, so 40 mV between vbh and vref moves well under 1 uA, while its tails and mirrors each copy 20 uA, so 1 % of mismatch in a copy moves Vctrl by 20 to 40 mV. In the CTLE the M3,4 current at low boost is xplive's copy less xnd2's copy of what xpctl leaves beside the Vctrl device, so the copies' mismatch adds undivided to a current of a few uA. ref_gen's low-threshold loads were 4/1 um (5.4 mV sigma each) and reach ref_pin with the amplifier's noise gain of 1.82.

Changes of the second attempt, all at the first cut's currents and W/L unless stated:

- vctrl_amp: xrs went from 60 to 30 kohm and xrl from 101 to 31 kohm, which keeps the gain with the replica's 30 kohm in the load, so every copy error counts against twice the signal current. The tails are 16/4 um (from 4/1), the output mirrors 32/8 and 16/8 um (from 16/4 and 8/4), the knee tails, xpt and xnk pair four times their area, and the replica mirrors 8/8 um. The narrow short devices of the first cut (W of 1 and 0.8 um at L = 1 um) carried about 15 % less than their W/L, so their long replacements have the widths that restore the first cut's currents. ``vctrl_amp_dc`` at tt gives 0.602, 0.740 and 0.913 V at vbh - vref of -39, -1 and +28 mV with gains of 3.58 and 6.97 (first cut 0.603, 0.740 and 0.911 V, 3.56 and 7.09).
- ref_gen: the alpha pair is 8/2 um, the loads 16/4 um with xp3 at their density, the follower 16/1 um and the bleed copies 2/8 um with mult = 3. The Miller capacitor went from 0.8 to 3.2 pF for the slower mirror node. After a 20 mV step of the pins' common mode, ref_pin moves by the expected 36 mV without ringing at tt and ss and with a 2 mV undershoot at ff.
- bottom_hold: the followers are 16/1 um like ref_gen's, and the bleed 2/8 um.
- ctle_stage: xnd, xnd2, xne, xt34 and xtd went from 2/0.5 to 4/1 um units, so the mirrors into M3,4 and the dummy tail keep one length, and xpref, xpctl and xplive from 4/1 to 16/4 um.

On the second attempt the same bench gives 7.3 mV at the hold at 1 sigma (21.9 mV and 3.84 dB at 3 sigma) on the 4 dB cable, and 4.8 mV (14.4 mV and 2.72 dB) on the 16 dB cable. The CTLE steering is still the largest group on the 4 dB cable at 0.80 dB sigma, then vctrl_amp's mirrors (0.47 dB) and ref_gen's alpha pair (0.37 dB). On the 16 dB cable the alpha pair (0.40 dB) and loads (0.31 dB) lead.

Attempts at row peaking_mismatch, 4 samples at tt, peaking less cable loss in dB (``signoff sim signoff/hutqal.toml detector --corner tt --samples 4 --at cable_db=4,16``, schematic):

.. list-table::
   :header-rows: 1
   :widths: 30 30 30 10

   * - Attempt
     - 4 dB cable, samples 1 to 4
     - 16 dB cable, samples 1 to 4
     - Worst
   * - First cut, CI run with the old bench
     - down to -5.10
     - down to -5.44 (4 of 8 outside 3 dB)
     - -5.44
   * - First cut, present bench
     - +1.07, -4.03, +1.03, -5.13
     - +0.89, -5.44, -2.52, -4.90
     - -5.44
   * - Second attempt, sized as above
     - +0.10, -1.24, +0.79, -1.60
     - +0.72, -0.69, +0.13, -0.75
     - -1.60

The present bench draws the same samples as the old one and gives the same worst figure on the first cut. The second attempt meets the row. Its samples spread by 1.12 and 0.70 dB sigma on the two cables, against the 1.28 and 0.91 dB that the contribution table predicts. Without mismatch the same design gives +0.40, +0.62 and +0.44 dB at tt, +0.63, +0.45 and +0.11 dB at ss and +0.70, +0.51 and -0.29 dB at ff on the 4, 10 and 16 dB cables (first cut with the old bench in CI: +0.14, +0.32 and -0.03 dB at tt, +0.03, -0.27 and -1.16 dB at ss, +1.03, +0.93 and -0.19 dB at ff), Vctrl settles within 0.92 to 0.96 us at tt, 1.45 to 1.47 us at ss and 0.59 to 0.63 us at ff, the hold sits at least 0.479 V below vdd (ff, 16 dB, first cut 0.51 V), and ck_present is high in every run. vdd_det draws 7.6 uA more than in the first cut while Vctrl settles on the 16 dB cable at tt (267 against 260 uA), under 0.003 pJ/bit in the energy figure. The whole lane has not been rerun on these blocks.

Two fixes were tried and dropped on the way:

- Output mirrors of 64/16 um with the first cut's degeneration put about 12 pF on each mirror node. Vctrl then settled in 2.14 us on the 10 dB cable at tt and lagged the hold by about 0.4 us in the peaking run. Halving the degeneration gave the same matching with 32/8 um mirrors.
- A 32/16 um knee mirror (xpk, xpk2) has a pole near 190 ns at the few uA it carries, and Vctrl lagged the hold on the 16 dB cable. The knee mirror is 8/4 um again, since its own mismatch counts for little.

Slicer pair layout
------------------

The pair is drawn by ``layout/dfe_slice.tcl``, and signoff/hutqal.toml simulates its extraction in every bench of the lane. The drawings below were judged with the lane's configuration and the layout added (recorded for the fourth drawing in doc/runs/extracted_pair.txt). Every figure below is from slicer_tran on the extraction unless stated, with the schematic giving an offset of 0.2 to 0.4 mV, no DFE error and a clock-to-dout delay at 5 mV of 324, 437 and 245 ps at tt, ss and ff.

- The first drawing read a 30 mV offset at tt and 17 DFE errors. The clock coupled 1.48 fF into out_p but 0.28 fF into out_n, and out_p ran a micron further to its mux. In scratch threshold searches the clock's coupling into the outputs cost about 100 mV per fF of imbalance, into the drains about 70 mV/fF, and a plain drain imbalance 30 to 35 mV/fF. The reset devices were grouped on each slicer's inner side, the clock was routed up each slicer's axis, the drain and output tracks were drawn to equal lengths, and a short track on drain_n trims what is left (about 10 mV per um of track).
- The second drawing read 0.6, 1.7 and -2.7 mV but 22 DFE errors at tt and ss, because the slicer repeated its last decision. After 0.6 ns of reset out_n sat at 1.775 V and out_p at 1.824 V. The 4.5 fF between the equal-length output tracks had kicked out_p above vdd, and the 0.84 um reset device restores it with about 150 ps. Each slicer now has an output equaliser (xea, xeb) that shorts out_p to out_n while ck is low, the output tracks cross once at right angles, and the out-gated halves of the NOR muxes sit beside the latch. With the equaliser both 5 mV decisions resolve.
- The third drawing had no memory, but dout followed the clock 559, 752 and 419 ps after it at 5 mV, against 500 ps in the row slicer_timing, and ss showed 5 DFE errors. The zero path's first inverter went from 0.84/0.42 to 2/1 um, as it drives the longest wire on dout's slow edge. The fourth drawing gives 559, 720 and 428 ps with no DFE error and 0.3, -0.9 and -0.1 mV of offset.
- The drawn pair is still 1.5 to 2.4 times slower than its schematic, and slicer_timing is unmet at tt and ss. Edits of the extraction at ss show where the time goes (5 mV, ps): 752 at the start; a tail twice as wide 704; stronger cross-coupled pairs 743; all NOR PMOS 1.5 times wider 719; wire capacitance cut to 0.3 times on the drains 726, on the outputs 684, and on the NOR, latch and dout nets 589; all of these with the tail doubled 508. The wiring of the NOR outputs and the select latch costs most, so the next drawing must put whole NORs and the zero chain in the slicer rows and the select latch between the slicers, with larger zero-path devices. Hold limits the rest, because the schematic leaves only 38 ps of hold at ff.
- On the fourth drawing the lane bench stopped at tt and ss, because the model's slicer measurement found no overdrive up to 5 mV at which slicer a decides within its 350 ps budget. The model's ladder now goes on to 160 mV in steps of 2, and the extracted pair needs 8.0 mV at tt and 53.8 mV at ss (schematic 2.0 and 3.2 mV). The lane on the extraction then carries 160 compared bits without error at tt and ss with eyes of 246 and 280 mV, because the data reach the slicers with far more than 5 mV. The slicer_timing row stays unmet after three drawings that aimed at it, and it stands in signoff/pending until the rest of the specification is built. The estimated wire capacitors of the hierarchy files all sit on nets between blocks (stage 2 to the four slicers, clocks, thresholds and dout), so they stay beside the extraction, which holds only the wiring inside the pair.
- The slicer_offset bench first measured each slicer's turn with all four slicers deciding side by side, and the kickback of the other three locked them into shared results. A slicer's turn moves by about 2.7 mV with its neighbour's decision and 2.4 mV with the other phase's, and the two add. The bench now holds every other slicer firm, with the other phase at the value that selects the slicer and its neighbour at one and then at zero, and takes the worse. The trim search itself still runs all four side by side, as the logic does, so the residual counts the kickback that the search sees and use does not.
- The bench's input first had RD alone. Stage 2's output capacitance (about 100 fF, from its output impedance at tt) carries part of the kickback and moved offsets by 6 to 7 mV in a one-off test, so the bench's source now has it as a MIM capacitor.

Offset in the lane
------------------

The offset bench (``benches/offset.py``) runs the logic's trim search on stage 1 in cal, stage 2, the four thr_dac and both extracted slicer pairs, then releases cal at full boost and finds each slicer's flip with a balanced input. Its figures below are from 30 fixed-seed samples at tt (``signoff sim signoff/hutqal.toml offset --corner tt --samples 30``), schematic front end.

- The first 30-sample run gave up to 41.3 mV after trim, with 9 samples over 10 mV, while the pair's own bench gave at most 5.3 mV. The DAC's step at code -1 came out at 21 to 46 mV in 8 samples. Its grouped devices carried m= without mult=, so each group drew one unit's threshold shift for its whole area. With mult equal to m the worst fell to 11.7 mV in a trial on the schematic pair. Under mismatch the step into code 0 still reaches 3.6 to 6.0 mV in 6 of 120 slicers, about 1.7 LSB, while the DAC's rows run without mismatch.
- The residual that is left is stage 1's live offset less its cal-only offset, which the trim takes in with stage 1 in cal. In run offset_30 (tt, 30 samples, extracted slicer pair, schematic front end) the live term spans -10.67 to +9.78 mV and the cal-only term -6.16 to +5.63 mV at the slicer input. Per device at full boost (1 sigma at the slicer) M3,4 gave 2.46 mV, the dummy pair's degeneration 2.04 mV and the dummy pair 0.73 mV. The degeneration resistors now have 16 times the area at the same value and the dummy pair is 0.7 um long, which brings those two to 0.77 and 0.53 mV, the cal-only term from 3.56 to 2.47 mV sigma and the difference from 4.55 to 4.29 mV sigma on the same seeds. In a .ac of both stages with the slicer load the peaking moved by at most 0.09 dB and its frequency by 1.2 % at Vctrl 0.4, 0.9 and 1.3 V, and the detector's peaking at tt moved by 0.02 dB.
- M3,4 of 56/0.28 um, of 48/0.24 um with C1 and R1 rescaled, and of 44/0.22 um moved the peak at full boost from 1.15 GHz to 0.95, 1.03 and 1.09 GHz, and the smallest of them cut the M3,4 term by only 6 %. They were not kept, so offset_trimmed stays unmet at 10.33 mV in sample 17, whose live term is -10.67 mV. The other 29 samples lie within 9.27 mV, and the run's smallest residual is 0.12 mV.
- The offset budget at the slicer input, from the 30 samples of the clean-clone CI run (sample standard deviation):

  .. list-table::
     :header-rows: 1

     * - Term
       - Sigma
       - After release
     * - stage 2, slicers and DAC at the trimmed code
       - trimmed
       - within the search's quantisation
     * - stage 1 live pairs, tails and termination (``stage1_live_mv``)
       - 4.86 mV
       - left, as the search never sees it
     * - stage 1 dummy pair in cal (``stage1_cal_mv``)
       - 2.47 mV
       - trimmed in, then gone, so it is left with the opposite sign
     * - live less cal-only
       - 4.29 mV
       - left
     * - quantisation of the search
       - 0 to 1 LSB (2.2 to 2.4 mV)
       - left

  At 2.4 sigma, about the worst of 30 samples, the stage 1 terms alone take 10.3 mV, so the row cannot hold with every sample inside it while stage 1 stays outside the trim.
- The DAC's own step error adds to the search's quantisation at the trimmed code, and to the tap at trim plus or minus h1. Within 48 codes of zero, where both sit, thr_dac_codes (30 fixed-seed samples at tt, schematic) reads a DNL of at most 0.30 LSB and an INL of at most 0.22 LSB, so a search that ends within half a step of its flip leaves at most 0.65 LSB (2.1 mV), and trim plus or minus h1 lands within about 0.4 LSB of the ideal tap. The earlier weak-inversion DAC gave up to 1.86 LSB of DNL there (Threshold DAC linearity). h1 trained from each slicer's own window at the trained phase, which comes with phase alignment, will take the INL left at the operating codes into the tap.
- The logic's search left a residual of 0 to 1 LSB rather than plus or minus half an LSB (see Logic). thr_dac now takes cal and steers one more unit into thp while it is asserted, so its threshold sits half a step low during the search and the trim ends within half a step once cal is released.
- The three stage 1 sizings above could not close the row, so the trim now covers stage 1 through the dcoc loop (Offset-cancellation loop). With the loop, the 3.2 mV DAC on iref and the half step in cal, two samples at tt (``signoff sim signoff/hutqal.toml offset --corner tt --samples 2``, seeds 1 and 2) gave 0.90 and 0.49 mV after trim, with stage 1's live and cal-only terms of 2.18 and 5.59 mV in the first, and the loop moved the slicer input by 2 uV between cal and release.
- In the data-leak run (``make offset-leak``, nominal, tt) the full 16-word search on PRBS7 at the pins moved the trims of both group b slicers from code 0 to code 1 at Vctrl 1.3 V, with 71 and 67 ones of 128 decisions. Their flip lies within the 11.8 mV that the data leave at the slicers in cal. At 0.4 V, where 4.5 mV is left, no trim moved. An earlier run of it took 26 and 27 CPU minutes for its two boosts. With the dcoc loop, the 3.2 mV DAC on iref and its half step in cal no trim moves at either boost.
- The logic's full 16-word search on transistors would cost about an hour of CPU a sample, so the bench restarts each search step from the DC point and judges it on one decision a phase after one left out. In run offset_30 a sample took 77 to 187 CPU seconds (70 CPU minutes for 30, 19 minutes on 4 workers) with 42 to 51 short runs. In two runs of sample 1 side by side, made while designing, one decision a search step and DC points that go straight to gmin stepping took it from 155 to 130 CPU seconds with the same codes and residuals.

Offset-cancellation loop
------------------------

The dcoc block integrates the slicer input (ctle_p, ctle_n) through a 94 kohm and 0.2 pF filter into a two-stage Miller integrator of 1.17 pF, whose output steers a degenerated pair of 12 tail units into stage 1's loads. Its figures below are from ``signoff sim signoff/hutqal.toml dcoc_tran`` at each corner (schematic).

- The first integrator had a pfet_01v8 mirror, which needs about 1.15 V of Vsg at 1 uA. The mirror node sat at 0.65 V, the input pair went into triode, the correction tail collapsed and the block drew 35 uA. The mirror is now pfet_01v8_lvt, 0.64 V at 1 uA.
- A single-stage integrator took out too little. Its DC suppression was 15 with 2 um devices (residual 0.99 mV, corner 196 kHz at tt) and 26 with 4 and 8 um devices (0.56 mV, 159 kHz). A second stage brings the suppression to about 1250 and the residual to 0.011 mV.
- Nine tail units reached 37.6 mV of correction at the slicer and eleven 43.2 mV, short of three times the CTLE's 3 sigma output offset (44 mV). Stage 1's own output resistance makes its load about 385 ohm instead of the 480 ohm of RD, and the reference side loses a little tail current to the tail's output resistance. Twelve units with 1 um tails give 49.0, 54.4 and 50.3 mV at tt, ss and ff, and the block draws 244, 229 and 295 uA instead of the 200 uA of the plan.
- The tail's common-mode share lowers stage 1's output common mode by 53 to 58 mV, the same in cal and in operation, so the common-mode row (spread 9.7, 17.6 and 10.1 mV) does not move. A shorter RD would have kept the level for about 0.9 dB of gain, and a PMOS source would add its mismatch and noise to stage 1's outputs, so neither was taken.
- ctle_dc's DC sweep of stage 1 cannot be read with the loop attached, because the loop takes the sweep out (the compression read 3.7 dB). The deck now steps the input from the DC point and reads each step 11 ns later. A read after 4 ns was low, because the correction pair's gate capacitance kicks the integrator and depresses stage 1's gain by 0.8 % for a few ns. Without dcoc the step method reads 0.4376 dB against the sweep's 0.4388 dB at tt.
- In .ac runs from the pins to the slicer at Vctrl 1.3 V, the loop moves the gain at 25 MHz by -0.18, -0.13 and -0.20 dB at tt, ss and ff and at 825 MHz by -0.14 to -0.16 dB. The CTLE noise integrated from 100 kHz to 5 GHz rises from 1.214 to 1.220 mV rms at tt.
- The model's pulse comes from the .ac response on an FFT grid whose first bin lies near 3 MHz, above the loop's corner. With the loop's gain near zero in the DC bin, every cursor of the periodic record fell by the pulse's area over the record, and the model's long-cable eye read 303.7 mV against the lane's 239.4 mV at tt (26.8 %). The DC bin now takes the first bin's value.
- The offset bench cannot find a slicer's flip by a DC steer at the pins once the loop is in place, because the loop takes the steer out. Each flip test now steps the pins just after the DC point and judges the decision 1.2 ns later, while the loop has moved by under 2 % of the step, and the level is read at that phase's own sampling edges, because each stage's high-pass branch is still settling. Stage 1's own terms are read with the loop's bias shorted by the bench.
- The loop's corner of 268 to 460 kHz also takes out the data's DC, and a display link's blanking is not DC-balanced (control tokens of 4 or 6 ones in 10), so the loop settles off the data's centre and the data resume 29 to 41 mV off the threshold. In ``make blanking`` (schematic, extracted pair) the eye centre after six tokens of 6 ones in 10 lay 29.4 and 31.3 mV low on the 16 dB cable at tt and ss, and 36.4 and 41.1 mV low on the 4 dB cable, where the model's shift from the front end's 10 MHz gain is 32.5, 37.2, 36.3 and 40.9 mV, and no compared bit was wrong. The margin at 1e-12 with the shift stays at 70.8 mV or more and the eye about the threshold at 181.9 mV or more, so the loop is left running in READY. Holding it would leave the correction to drift on the integrator's 1.17 pF for a whole frame, and it would stop taking out stage 1's drift with temperature and a change of Vctrl. Note that on the 4 dB cable at ss the margin with the shift (108.3 mV) lies below the 150 mV of that cable's eye row, which limits the CTLE eye and not the margin, and that 118 mV of that margin's cost is the drawn slicer's 59 mV sensitivity at ss.

Threshold DAC reference
-----------------------

iref is a current-mode bandgap on the kit's vertical PNP (one device against eight, R1 about 9.9 times R0, all res_high_po of the DAC loads' width), whose output current times a load of the same type gives a step that is a resistor ratio times a bandgap voltage. Figures are from ``signoff sim signoff/hutqal.toml thr_dac_dc`` at each corner (schematic).

- The first amplifier had a PMOS input pair and 4/4 um PMOS mirrors. The mirror gate sat at 0.28 to 0.55 V, which left 1.2 to 2 mV between the two diode nodes and moved the current by about 0.4 % with the supply, and the pair's tail would have needed to sit above vdd at 0 C. A low-threshold NMOS pair loaded by PMOS at the mirrors' density, with 16/2 um mirrors, leaves 0.08 to 0.18 mV.
- With the real blocks, one DC point per code took 4 min 52 s at tt, because every point needed gmin stepping: the code inverters cannot flip within one Newton step. The deck now holds each code for a 100 ns slot of one transient and reads it at the slot's end, with settling slots after each large jump (at ss the outputs settle with about 11 ns) and a reltol of 1e-4, without which the half-step read scattered by 0.05 LSB.
- Under signoff's ngbehavior=hsa the bias block gives 18.5 uA at tt against 20.1 uA in plain ngspice, which moved the common-mode difference by about 6 mV. The replica's length was tuned under signoff's settings.
- Each DAC first carried its own common-mode loop, a replica of stage 2's RD I against a replica of the DAC's own level in four series loads. In the offset bench, which restarts every search step from the DC point, the four loops doubled the cost of gmin stepping (695 Newton iterations for the first DC point of a sample at tt against 310 without them), and an offset sample took 333 to 419 CPU seconds against 82 to 99 before. The four DACs sit at the same common mode, so one loop in iref now sets the gate of every DAC's sinks (dac_vcm), with one replica load of a single resistor whose length matches the four loads within 0.1 % from 25 to 85 C. The first DC point takes 344 iterations under signoff's settings, and an offset sample 147 to 170 CPU seconds with other runs beside it.
- The shared gate carries the sinks of four DACs, 3.3 times the load of one, and a small step overshot by 18 to 20 % with one compensation capacitor. Three units bring it to 0.3 to 2 %, and one DAC's code change moves the others by under 1e-6 LSB.
- The step is 3.199, 3.181 and 3.221 mV at tt, ss and ff, within 0.19, 0.35 and 0.12 % from 0 to 85 C and within 1.35 % over the supply range. The output common mode lies 2.4 mV above, 4.6 mV below and 3.0 mV above the slicer input's, the reach is at least 403.5 mV each way and the half step in cal reads -0.49 to -0.51 steps.
- Three of the bias block's DAC outputs were left on vss once the DACs shared one reference, 55 uA for nothing, so they were removed and the block has one DAC output.
- slicer_tran's threshold searches at +40 and -40 codes kept their 70 to 130 mV ranges, set for the 2.5 mV step. At 3.2 mV a step the thresholds lie near 128 mV, so both figures read the end of the range (129.97 mV) at tt and ff and measured nothing. Each range now spans 60 mV about 40 steps of 3.2 mV. No row reads these figures. With the ranges widened the thresholds read 143.4 and -147.6 mV at tt on the extracted pair (``signoff sim signoff/hutqal.toml slicer_tran --corner tt``), 1.12 and 1.15 times 40 steps, where the earlier 2.5 mV DAC read 0.99 times its 100 mV. The cause is not found yet. The trim and the offset rows measure the residual at the slicer and do not rest on this ratio, but the model takes h1 as the code times the DAC's own step.

Threshold DAC linearity
-----------------------

Each thr_dac unit is now 0.5 uA on a 2/16 um device in strong inversion, where a unit's current error is about 0.6 % at one sigma, against about 5 % for the earlier 0.1 uA units on 0.5/4 um near weak inversion. Figures are from ``signoff sim signoff/hutqal.toml thr_dac_codes --corner tt`` (30 fixed-seed samples, schematic of bias, iref and thr_dac) and ``thr_dac_dc`` at each corner.

- The step from code -1 to 0 swaps the 128-unit sign group for the other 127 units, so under mismatch it is the difference of two large groups. With the earlier units the first four samples of thr_dac_codes read that step at -0.29 to 2.86 LSB, with a worst DNL within 48 codes of zero of 1.86 LSB, and one DAC in four was not monotonic there.
- Scaling the units to 0.5 uA and 32 um2 keeps the structure and its device count, so no bench gets slower. The 30 samples give a worst DNL of 0.30 LSB within 48 codes of zero, the step from -1 to 0 at 0.77 to 1.30 LSB and no step below 0.77 LSB, so every DAC is monotonic there, with an INL within 0.22 LSB. Segmenting the upper bits would have added a decoder and about 30 devices a DAC to every lane deck.
- The loads fall to 3.2 kohm to keep the 3.2 mV step. A 1.2 kohm resistor above both loads carries the constant 128 uA of the units and drops about 0.15 V of the common mode, so the common-mode sinks stay near 14 uA a side, where with the loads alone they would carry about 110 uA. The replica in iref holds a quarter of one side's units and sinks in one resistor of four R_L and eight R_C, 49.3 um long, tuned for a common mode within 15 mV of the slicer input at every corner.
- thr_dac_dc reads a step of 3.241, 3.228 and 3.253 mV at tt, ss and ff, a DNL over all 256 codes of 0.068, 0.080 and 0.076 LSB, the step within 0.23 % from 0 to 85 C and within 0.38 % over the supply, the common mode 10.6 mV below to 7.9 mV above the slicer input, a reach of at least 409.7 mV and a half step in cal of -0.46 to -0.51 LSB. A DAC draws 183, 168 and 219 uA at tt, ss and ff with a quarter of iref, against 89, 83 and 107 uA before, so the four add about 0.7 mW at tt. The deck now reads that current at its first DC point, because the transient's supply currents swing by hundreds of uA from one time point to the next and their mean over the code slots moved by 40 uA with the step limit.
- The units' shared gate line now carries about 77 pF. A full-scale code step kicks it through the drains, and the output then moves by a further 0.33 mV (0.1 LSB) over about a microsecond. Within 48 codes of zero the kick is about a third as large. At thr_dac_dc's 12.5 ns step limit the integration error on that line moved the half step in cal by up to 0.15 LSB from code to code (-0.35 LSB at ss once), so the deck now runs at 5 ns, within 0.03 LSB of a 2 ns run at the same cost.

Lane bench
----------

- The lane's sampling phase was the pulse peak of its own transient pulse response, about 75 ps early of the eye's centre. The phase now comes from the model's bathtub at the corner, and the lane re-samples its recorded CTLE output at shifted instants to print its own eye width and the phase's offset from the eye's centre. In the lane runs at tt, ss and ff made while designing, the offset is +10, +5 and +14 ps (schematic).
- The lane's own small-pulse run cost about 4 CPU minutes a corner and gave the same timing as the model's pulse, which takes the CTLE's .ac response at the settled Vctrl. The lane now takes the model's pulse, phase and noise, and the model's eye agrees with the transistor eye within 1.1 to 3.4 % at the same phase, h1 and bits in those runs.

- The first pulse responses gave a peak-distortion eye of 71 mV where the lane later showed 277 mV, because the slicers' kickback at every sampling edge sat in each cursor after a plain baseline was taken off. The idle line is now folded over two UI before the pulse arrives and subtracted as a periodic pattern, and the pulse is 2 mA instead of 1 mA.
- The first whole-lane run at tt did not finish within 40 minutes. The time step was held at 5 ps through the 117 ns of cable delay, and the ladder sat before the delay line, so it moved with every transmitted edge. The delay line now comes first, the sampling clocks start before the first bit arrives (40 UI at first, 8 UI now, CI time below), and the step is limited to 40 ps with KLU, so the tt lane took about 17 CPU minutes.
- With the hold started at its settled level, Vctrl sat 6.7 % high while bits were compared at tt, because the bleed lifts the hold at about 97 kV/s while the pins sit balanced for the cable's delay, by about 11 mV before the clock arrives. The hold now starts lower by that drift times the clock's arrival time, so it meets the clock at its settled level.

Model
-----

- With the wider h1 sweep that the 3.2 mV DAC allows, the logic trained h1 to the model's -36 to -41 mV, and the model's eye then read 20 to 27 % above the lane's at the same phase and h1 (lane runs at tt and ss while designing, schematic). A least-squares fit of cursors to the lane's own record at ss gave 227, -4, -37 and -15 mV for the main cursor and the next three, where the small-signal pulse of the .ac response gives 277, -36, -69 and -27 mV. The high-pass pairs of both stages compress on the long cable's full swing, so the lane is less over-equalised than the linear response says. The long cable's pulse is now fitted in the same way to a transient of both stages and the dcoc loop behind the data cable on three PRBS7 periods at full swing, at the settled Vctrl, which gives 232, -7, -40 and -17 mV at ss with 12.7 mV rms left unexplained by a linear pulse. The 18 dB stretch row keeps the .ac pulse.
- The first model run stopped with a pulse record too short for the cable. The FFT spanned the cable's delay and 40 UI, while the pattern sums keep 60 UI after the pulse peak. The FFT now spans 80 UI past the delay.
- The CTLE noise was first integrated only to 4.79 GHz, because ngspice's grid of 50 points a decade started at 1 MHz and never landed on 5 GHz. The grid now starts at 5 GHz less 185 whole steps (0.998 MHz), the integral refuses a table that ends short of 5 GHz, and it must agree with ngspice's own onoise_total within 2 %.
- Each operating point of the whole data lane took about 11 s at ss, because the slicers' latches defeat the first Newton attempt and the dynamic gmin ramp before plain gmin steps succeed. The front-end deck goes straight to 10 gmin steps and reaches the same CTLE operating point in about 1 s. Its evaluating slicers get thresholds of 24 codes, because a latch resting on its trip point is a poor operating point for .ac and .noise.
- ngspice spends 10 to 30 s setting up the kit's models for each deck, more than most analyses take. The bench therefore runs four decks at a corner, and the slicer's overdrive ladder changes its input source with alter inside one run rather than with alterparam and reset.
- With an input alternating between +2 mV and -2 mV from one ck0 period to the next, slicer a decided zero for both signs at ss, and 2.5 mV was decided correctly but 67 ps past the 350 ps budget. A step that decides wrongly is therefore never interpolated, and the last correct step of the ladder stands as the sensitivity.
- The drawn slicer pair decides within the budget only above 5 mV at tt and ss, and the ladder then ended the run. It now starts at 160 mV and halves down to 5 mV before its steps of 1.25, and a slicer that misses the budget even at 160 mV still stops the bench.
- A wrong sheet resistance in R1 did not close the model's eye at ss. In model runs on the schematic front end at ss, made while designing (before the Vctrl steering devices were lengthened), the eye of 310 mV fell to 188 mV with R1's length computed for res_xhigh_po's sheet, and to 106 mV with its width computed for that sheet. R1's length computed for res_generic_po's sheet gave 277 mV, with a peak-distortion eye of -175 mV. Only R1 below about 110 ohm took the eye under 60 mV (46 mV at 95 ohm). The planted CTLE fault therefore returns R1 to vss, which turns the high-pass pair off.
- On the 4 dB cable the model's eye lies 22 to 29 % above the transistor eye at the same phase, h1 and bits (make lane-short at tt, ss and ff, extracted pair), where the long cable agrees within 3.3 %. The CTLE stages limit on this cable. In a comparison made while designing, a fit of the tt lane's samples to the model's samples at the same instants gives a gain of 0.74 with 34 mV rms left over, and the transistor output flattens at plus or minus 173 mV where the model reaches 243 mV. The 16 dB lane swings to plus or minus 263 mV, because each stage's full swing is its tail current times RD, and M3,4's share of that current follows Vctrl, which is 0.62 V on the short cable against 0.93 V on the long one. The eye rows hold on both cables, so the circuit is left as it is. The model's pulse is linear, and the fix is a limit in the model taken from each stage's large-signal swing at the corner (pending model_short_cable).
- Since the CTLE fault moved to the short AC deck of ctle_boost, no planted circuit fault reached a row of the model. The model bench could not carry one cheaply, because its slicer transients and three detector runs cost about 10 CPU minutes at ss and a fault reruns alone after every row. Bench ``model_eye`` now gives the long cable's model eye from the detector on that cable, the front end alone (termination, both stages and the dcoc loop, .ac and .noise) and the same full-swing fit, in 110 CPU s at ss. It reads 299.7 mV, as the model bench does, and 8.8 mV with R1 returned to vss.
- The short cable's pulse is now fitted at full swing too, as the long cable's is, which takes in each stage's limit at the corner. With it the model's eye lies 5.1, 7.0 and 8.0 % above the transistor eye on the 4 dB cable at tt, ss and ff (``make lane-short``, doc/runs/lane_short.txt, extracted pair), where the small-signal pulse gave 22 to 29 %.

Logic
-----

- In the Icarus reset test the error count read back as unknown, because the PRBS7 checker stayed unknown for good once unknown words had followed reset. Its lock and its generator then only feed each other. The checker is now held unlocked outside H1 and READY, where the slicers carry no PRBS7 anyway, so it seeds itself from the received words at every wake-up.
- An edge search stepping inward one code at a time from the ends of the coarse window has no useful bound, because a 2-word judgement sees 32 of the 254 line positions and can pass codes far outside the error-free window. The inward walk moves by the coarse step instead, each code confirmed over 16 words, and only the last coarse step at each edge goes one code at a time. The h1 search then takes at most 40 confirmations, and wake-up at most 1652 word clocks (16.0 us) from leaving WAIT. The 2062-cycle time-out therefore cannot fire with these counts, and it stays as a guard.
- The trim search ends on the highest code below the offset, because a trial bit is kept only when more than half of the decisions are ones. Without noise the residual offset lies between 0 and 1 LSB rather than within half an LSB. This is not changed, so the offset budget carries up to 1 LSB of quantisation.
- The logic bench's first code monitor flagged 5 clean clocks at the start of H1 on the 16 dB cable, because it compared the codes with trims read during CAL, before the last search step had written them. The monitor now takes only trims read after H1 began.
- An offset near 165 mV cannot reach the overflow cause. Calibration accepts trims up to 68 codes and the h1 sweep ends at 60, so trim + h1 leaves the DAC range only for a trim of exactly +68 with h1 at +60 (or -60 on a slicer b). The overflow case therefore uses 171.25 mV (68.5 steps at 2.5 mV), halfway between two thresholds, so 3 mV rms of noise does not tip the search to 67 or 69.
- On the long cable the error-free h1 window is wider than the sweep. In the lane runs at tt, ss and ff (schematic, codes from the logic on the corner's model) the model's own h1 lies at -34 to -43 mV, and the window reaches the sweep's end at -60 codes, so its centre and the trained h1 land at -6 to -9 codes (-13 to -21 mV). The lane stays error-free with those codes. The eye rows take off the h1 that the DFE applies, so they read about twice the h1 error less than the pulse alone would give. The sweep stays at plus or minus 60 codes, because a wider one would let trim plus h1 leave the DAC's range for trims that calibration accepts.

CI time
-------

A clean-clone CI run took 62 minutes on 8 cores and about 350 CPU minutes before this work, most of it in the clock lane's ladder, the offset bench and a flow bench that signoff reached late. Each change below kept every row, corner, sample and planted fault. We aim at 30 minutes on 8 cores and about 220 CPU minutes. The CPU aim was 180 minutes at first, but the offset bench already restarts each step from the DC point in one session a sample, so its 82 CPU minutes could not fall to 25.

- The clock cable's fit and the settling rule are under Loss detector. A detector run now takes 1.0 to 1.7 CPU minutes in CI against 2.3 to 6.0 wall minutes before.
- The offset bench's decisions were shortened as far as the first five samples keep the same codes and the same flips to the last digit (``make offset-decisions``, doc/runs/offset_decisions.txt). Each test's record now ends 0.1 ns after the clock buffer has passed its last read, where it ended 0.2 ns after it, and each DC point steps gmin by a factor of 15 instead of 10. ngspice's iterations fell by 11.6 % over the five samples. A DC point is about 30 % of a test and the two left-out first decisions about 28 %. A 60 ps time step moved flips by 0.07 to 0.11 mV, a first edge at 0.05 ns by 0.12 to 0.18 mV, an 80 ps step moved two trim codes by one, and a judged first decision lies up to 1.3 mV from the next, so none of those is used.
- slicer_tran's loop runs at a 20 ps limit, its threshold searches take 10 bisection steps (within 0.03 mV of 12) and its delay runs a 5 ps step (within 0.4 ps of 1 ps). deser_tran runs shorter records. word_halves counts the same six words of 48 bits a half from the second word after reset, on 104 simulated bits instead of 128. No timing figure of these benches moved by more than 1.4 ps.
- In the first clean-clone CI run with these changes (commit 9d478c6) both configurations ran side by side, the drawn pair's on 2 cores. It took 43 minutes and 211 CPU minutes. The flow bench was reached 16 minutes in and its route took another 25, and the drawn pair's 30 samples took 25.5 minutes on their 2 cores. The route is now a build product that starts first, and the drawn pair gets 3 cores.
- In the second run (commit aa37fe1) CI took 33.7 minutes and 210.4 CPU minutes. The route ran on its 2 threads among 11 sign-off runs and took 26.4 minutes, against 12.6 in a run made while designing beside a few other runs, so the flow bench still waited 6.5 minutes for it. CPU times at full load are also higher than at light load. An offset sample took 50 to 60 CPU seconds alone and 66 to 114 in CI.
- A third run (commit 8373726), with the machine to itself, took 31.7 minutes and 207.3 CPU minutes. The route took 24.3 minutes and the flow bench waited 6.3 minutes for it. 44 of the 46 rows of ``signoff/hutqal.toml`` were met as before, ``signoff/dfe_slice.toml`` passed and all four planted faults were caught, and the run missed the 30-minute aim by 1.7 minutes.
- Still to try: more threads for the route, so that it holds its share of a full machine, and the offset sample's DC points and skipped decisions, which are the largest part of its cost.
- With the dcoc loop, iref and its common-mode loop, the model's full-swing transient and the temperature check, the clean-clone CI run of commit a3b36c4 took 70.6 minutes and 435.7 CPU minutes. The offset bench rose from 46.2 to 113.6 CPU minutes, and the temperature check took 17.4 CPU minutes on its 3 samples. With one common-mode loop in each DAC its samples took 333 to 419 CPU seconds in runs made while designing, and with the shared loop 147 to 170, but 168 to 283 at CI's load. The unchanged route (27.0 to 41.3) and the drawn pair's configuration (34.0 to 58.1) rose as well, so the machine's load accounts for part of it. Not tried yet: DC points that start from the last solution, which cost about a third of an offset test, fewer corners' slicer runs in the model bench (4.5 CPU minutes each), and a shorter data lane in word_halves.
- The offset bench's flip search now takes each slicer's expected bracket as a zero and a one until the search closes on an end, and only then tests that end. The first two samples at tt kept every trim code and residual to the last digit, the raw flips moved by at most 0.3 mV against their 1 mV resolution, and the tests fell from 43 and 42 to 37 and 36.
- The drawn pair's second fine search, with the neighbour firm at zero, is centred 0.9 mV above the first result with a half width of 0.8 mV, because the neighbour moved the turn by 0.69 to 1.10 mV in all 120 slicers of the last CI run. Its steps fell from 60 to 52 a sample. The offsets beside a zero moved by up to 0.5 mV in the first two samples, inside the band where decisions near a turn mix, and the worst trimmed and raw offsets stayed within 0.1 mV.
- The planted fault of R1 returned to vss was caught by the model bench at ss, which ran alone for about 10 minutes after every row. A short AC deck (``benches/ctle_boost.sp``) now measures the boost at full Vctrl, 825 MHz over 25.8 MHz, as row ctle_boost (at least 18 dB, which leaves room for the 18 dB cable). It reads 20.9 / 20.5 / 20.5 dB at tt / ss / ff and -3.0 / -3.6 / -2.3 dB with the fault, in about 2 CPU seconds a corner.
- The lane bench needs the model's phase and h1, whose choice does not depend on the slicer's sensitivity, so it runs only the DAC step and termination deck and not the ten slicer transients. The model bench runs that operating point as its own small deck too. The lane saves about 200 CPU seconds a corner and the model 70 to 90, and no figure of either moved.
- The detector's preset is released 0.1 us after the clock arrives instead of 0.5 us. Nothing moves during the preset past the first 50 ns, and every detector, short and model figure stayed the same, with one peaking figure at ss moving by 0.0001 dB. Each settle takes about 10 % fewer time points. A shorter minimum run after release moved the settled Vctrl at tt by 0.29 % and was not kept.
- The route of the logic took 41.3 CPU minutes in the last CI run. Its detailed route started from about 1800 shorts, mostly long met1 wires across the pin jogs of small cells, and needed five passes, and the router's pin access ran three times at about 5 CPU minutes each. The block is now placed at 35 % utilisation and a density of 0.45 with a free site beside each cell, the global route derates met1 by 60 % so long runs go to met3, the global-route step no longer runs its own pin access, each pin gets two access points, and jemalloc is preloaded where the system has it (the same routed database, a fifth less CPU). A route made while designing took 8.5 CPU minutes and 5.3 minutes of wall time, and met setup and hold at +0.240 / +0.550 ns slow and +4.406 / +0.159 ns fast with no DRC or antenna faults. At 45 % and 0.60 the slow corner missed setup by 0.55 ns.
- slicer_tran reloaded its circuit at every step of its threshold searches. Only the DC level changes within a search, so it is now set on the step sources with alter, and the run without h1, which only counts errors, takes a 50 ps step limit. deser_tran saves only the nodes that its measures read. The DC sweeps of dcoc_tran and vctrl_amp_dc fell back to gmin stepping at nearly every point, because signoff's ngbehavior=hsa solves each point from scratch, so the first skips the plain Newton attempt and the second has a nodeset. thr_dac_dc uses one run for the supply and temperature cases that are the same analysis at ss and ff. These save about 80 CPU seconds a corner, and every printed figure stayed the same at tt, ss and ff.
- The clean-clone CI run of commit 6146e89, with all of the above, took 49.1 minutes and 316.7 CPU minutes, against 70.6 and 435.7 before. The lane, model, detector, short and offset figures that the README quotes stayed as they were. The drawn pair's worst trimmed offset read 4.9 against 5.0 mV, and the flow's slacks follow the new placement. The route took 9.3 CPU minutes and 10.4 of wall time, so it no longer sets the end. The rows of the hutqal configuration took 47.3 minutes, and the offset bench is still the largest part, at 101.3 CPU minutes for 36 to 64 tests a sample (2.5 to 4.5 CPU minutes at full load against about 3 alone). Its samples keep the model bench waiting, because signoff hands out the runs in the order of the rows that use them, as the run's folders show.
- The front end's operating points come from ngspice's transient op, where the slicer and deserialiser latches settle in states that depend on the analyses run before. Nodesets that pin them would take about 108 CPU seconds off each model corner and move the noise by 0.5 % and the 18 dB cable's peaking by 0.05 dB once. Not done yet.
- Next to try: the nodesets above, a cheaper raw flip search in the offset bench (it costs a third of each sample for a row with no limit), and a shorter idle span before the lane's sampling clocks start, which holds a quarter of its PRBS run's time points.
- The planted CTLE fault went back onto a row of the model through bench ``model_eye`` (Model, above), 1.9 CPU minutes and 2.0 for the fault's rerun at ss. The model bench also settles and fits the 4 dB cable for the blanking budget, about 3 CPU minutes a corner. The clean-clone CI run of commit 9219353, with the machine to itself, took 47.9 minutes and 333.2 CPU minutes. Its benches cost what they cost in the loaded run of 6146e89 (offset 98.7, lane 41.0, detector 31.7 CPU minutes) and about 1.7 times what they cost in the 25.2-minute run of 5617d2b (offset 58.6), so this machine is slower per run. The run's folders showed the project's rows starting in the order of this configuration, after the locked rows, so offset_temperature started 39 minutes in and set the end. The project rows with the longest runs now come first. The run of commit d554ef9 took 45.6 minutes and 332.3 CPU minutes, with the rows of ``signoff/hutqal.toml`` in 43.7 against 46.1 minutes and every figure the same. At 332 CPU minutes over 8 cores the floor is near 42 minutes here, so the 30-minute aim needs the CPU itself to fall, chiefly the offset bench's 30 samples (104.8 CPU minutes).
- Two cuts of the offset bench were tried on samples 1 to 4 at tt against the CI run's figures and not kept. Judging both groups in one record, group a's decisions and then group b's after force_val moves while the clock is low, moved group b's codes by 1 to 4 and stopped one flip search on a band of mixed decisions. A decision near the flip that completes after ck falls is dropped and dout keeps the bit before it (design review T3), which in that record is group a's and not the same slicer's. With group b's first decision left out too, four of the sixteen codes still moved by one, three of them in group a, since each slicer's neighbour now decides at its own trial code and its kickback moves the flip by up to about 2.7 mV (Slicer pair layout). Taking the raw offset from the trimmed flip less the threshold that the code adds at DC differed from the searched raw offset by up to 5.1 mV (slicer op of sample 4 at code 9), because a threshold step moves the flip by about 0.8 of its DC size.
- The detector's settling and hold drift, the long cable's front end and its PRBS7 run were simulated again by every bench that needed them, up to four times a corner (detector, model, model_eye, short and lane). Each of these decks is now keyed by a digest of its statements, the corner's header, the subcircuits that it uses and ngspice's start-up file, and the first run of a sign-off run that needs a deck simulates it while the others wait on a lock and copy its files into their own folders, with a note of the folder that made them. A deck always gives the same record, so every figure stays the same to the last digit. The front end's .ac at the 18 and 4 dB Vctrl runs in a deck of its own, because each of its operating points comes out the same to the last bit whatever ran before it. Run side by side at ss with the earlier code, the model, model_eye and detector benches took 937 against 1317 CPU seconds and short took 204 against 353, and a CI run should simulate 11 settles, 3 front ends and 4 PRBS7 runs fewer, about 25 CPU minutes. Nodesets on the slicers' latches were tried and not kept, because the gmin ramp releases them (the evaluating slicers ended balanced at ss and ff) and the operating points moved the CTLE's peak by up to 0.35 dB and the noise by 0.5 % at tt.
- The drawn pair's trim search now ends each run at the second judged decision, where two agreeing decisions already fix the majority of three. A phase whose two decisions split is judged again in a full run from the DC point, which happened in 0 or 1 of the 16 steps of each sample. ngspice takes the same time points up to the earlier stop, so samples 1 to 6 kept every code and offset to the last digit, and ngspice's iterations fell from 70,400 to 63,500 a sample (11 % less CPU time in runs made side by side). Judging slicers a and b in one run by changing force_val while the clock is low was not kept, because the select path needs about 0.4 ns and slicer b's turn still sat 0.25 to 0.35 mV from a separate run's after a change at the falling edge.
- The drawn pair's clock pulses were written with 7 digits, which left ck180's falling edge 0.2 fs after ck0's rising edge, and ngspice cut its time step to 2e-17 s at both ends of every such pair. Written with full precision they meet exactly, for 13 % fewer iterations. The first six samples kept their figures except sample 3, whose trim of slicer a in the odd phase moved by one code (trimmed offset 1.08 against 3.43 mV, raw 26.68 against 26.48 mV). The same change over all 30 samples in a run made while designing moved 4 of the 120 codes by one and left the worst trimmed offset at 4.93 mV. The offset bench's own clocks were checked the same way and gave the same iterations to within 3 in 40,772 on sample 1, as its records are short.
- The lane's PRBS run now takes whole periods of the forwarded clock off the T lines of both cables (190 UI on the 16 dB cable), and the hold starts higher by its drift over that time, so the receiver idles about 11 UI instead of 103 ns before its sampling clocks start. The sampling clocks start 8 UI before the first bit instead of 40, and ck180 is placed from ck0's printed pulse, because the two delays printed apart left their edges 10 fs off in one tt run and cost 48 % more iterations. Run side by side with the earlier deck on the same inputs, ngspice's iterations fell by 20 % and its time points by 28 % at tt, ss and ff, with no error in the 160 compared bits. Vctrl had lagged the hold's drift and still rose by 30 mV across the compared words, and it now holds within 0.3 % of its settled level, which moved the eye by +1.5, -1.5 and +9.2 mV at tt, ss and ff and the model's error against it from 6.8 to 2.6 % at ff. A word_halves lane from the slicers on saved 8 % of its CPU time but would have fed the slicers from a source instead of the CTLE, so word_halves is unchanged.
- With the shared records, the lane's shorter idle span, the drawn pair's shorter search and the new DAC, the clean-clone CI run of commit 1e72df9, with the machine to itself, took 32.1 minutes and 228.6 CPU minutes (offset 65.0, lane 31.4, slicer_offset 32.1, detector 26.9, model 12.3), against 45.6 and 332.3 for commit d554ef9. The rows of ``signoff/hutqal.toml`` took 30.3 minutes. The model benches started 19 minutes in, when the offset bench's samples were done, the block decks and thr_dac_codes ran from 25 to 28 minutes and the planted faults from 28 to 30. pytest (about a minute) now runs beside the sign-off runs, and the flow's make is kept serial under the parallel make that this starts, because its floorplan rules need files that they do not name. Next to try: the model bench's own clock pulses, which are written with 7 digits like the drawn pair's were, and sampling_clock's 10 fs rounding, which left ck180 10 fs off ck0 in one lane deck in 16.
- The offset bench's raw flips, a reported figure with no limit, are now found to 2 mV (1 mV either side of the figure) from a bracket of 4 mV either side of the trimmed flip less the threshold that the trim adds. They were found to 1 mV from a bracket of 0.6 mV plus 3 % of that threshold. The neighbour's code, the trim in one search and 0 in the other, had moved the raw flip from that expectation by -3.5 to +3.2 mV in the 120 slicers of the last CI run, so most raw searches had gone on in doubling steps and took 17.5 tests of a sample's 43.6. On samples 1 to 6 at tt the tests fell from 280 to 242, every code and trimmed offset stayed the same to the last digit and the raw offsets moved by at most 0.6 mV.
- A planted fault's rerun now looks first among the shared records of the whole run, which are complete before the faults start, and a record's key leaves out the start-up file's source path, which names the fault's copy of the checkout. The CTLE fault leaves the detector's settling deck as it was, so in a run made while designing its rerun of model_eye at ss took 38 against 107 CPU seconds, copied the whole run's settling record and still read 8.8 mV against the row's 60 mV.
- The detector's settling and peaking decks run on KLU, which gave the same records to ten digits in 7 to 9 % less time. The detector at tt on the 16 dB cable and its four mismatch samples gave the same figures as the last CI run. thr_dac_dc on KLU was only 4 % faster and moved its supply figure in the third digit, so it stays on the default solver.
- The slicer pair's and deserialisers' rows now follow word_halves in the configuration, so their decks of 2 to 3 minutes no longer run at the end of the rows. The lane bench takes ck180 from one source of sampling clock pairs, which word_halves, short and the supply split use as well, and the lane at tt and short at ss gave the same figures as the last CI run.
- The clean-clone CI run of commit 02e029d took 38.9 minutes and about 285 CPU minutes, but a fresh clone's ``make lane`` ran beside it under nice for its first 40 minutes, and the benches' CPU times all rose by 12 to 25 % against the run of 1e72df9, so it is no timing of the suite. The README's table stays from the run of 1e72df9.
- The clean-clone CI run of commit 9d08e17, with the machine to itself, took 32.8 minutes and 243.5 CPU minutes, of which the new power-up bench took 6.9 (2.3 a corner). The offset benches took 76.7, 35.7 and 12.1 CPU minutes against 65.0, 32.1 and 9.9 in the run of 1e72df9, and the lane 31.2 against 31.4. The rows of ``signoff/hutqal.toml`` ran from 0 to 32.2 minutes: the offset bench's last sample started at 19.9 minutes and the model benches at 20.0, the power-up bench from 28.3 to 31.0 and the planted faults after it. With the route and the drawn pair's run beside it on the same 8 cores, 243.5 CPU minutes alone need 30.4 minutes of wall time, so the order of the rows cannot bring the run under 30 minutes; the CPU time has to fall.

Logic implementation
--------------------

- In flow runs made while designing, the logic with the stock adder mapping missed setup at the slow corner (ss, 1.60 V, 100 C) by about 4.5 ns after the floorplan's repair, because the kit's full-adder cells are slow there. ABC now builds adders from gates, which left -0.94 ns at global routing.
- Synthesis mapped against the platform's typical Liberty, which ranks the cells differently from the slow view where setup binds. Mapping against the slow Liberty at 50 % utilisation gave -0.20 ns after routing.
- The worst path, from the PRBS checker's count of wrong bits into the sequencer, strung three wide OR or three-input XOR gates, each close to 1 ns at the slow corner. Those cells are now kept out of the mapping, and the routed design has +0.24 ns of setup slack at the slow corner (bench flow). A denser placement (-0.64 ns at global routing) and resizing across footprints (-0.49 ns) did not help. The margin is small, and registering the checker's count before the sequencer would add a cycle of latency but give real margin.
- In the sign-off run the flow bench was reached only after the lanes, the detector, the offset samples and the model had been handed out, about 16 minutes into a clean-clone CI run, and its route then took another 12 to 15 minutes, so it set the end of the run. The route is now a build product like the slicer pair's GDS (``make routed``, ``flow/run.py route``). ``make test`` starts it first, beside the sign-off runs, and it holds a lock until it ends. The flow bench (``flow/run.py time``) takes that lock, refuses a route whose record names other sources than the present RTL, SDC and flow scripts, and times it at the slow and fast corners, both sessions side by side. The route stops at the flow's final report, which writes the routed database and its extraction, and leaves out the GDS merge, which no row reads.

Python environment
------------------

- On a fresh clone ``make lane`` stopped with "No module named 'scipy'", because only CI built the Python environment. The Makefile now builds ``build/venv`` from ``requirements.txt`` before every target that runs Python, and on a fresh clone with an empty HOME ``make lane`` took 16 minutes for the first lane.
