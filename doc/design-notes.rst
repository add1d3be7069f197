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
