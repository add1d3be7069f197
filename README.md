# Hutqal receiver slice

Hutqal is one data lane of a TMDS-style display input for a sink chip, in SKY130 at 1.8 V. It takes a 1.65 Gb/s NRZ lane from the pins to a 16-bit word at 103.125 MHz. Its two CTLE stages are set feed-forward from the loss of the forwarded 165 MHz clock, which travels in the same cable: a bottom-hold detector on the clock pins compares the received clock's low level with a reference made from the pins' own common mode and sets Vctrl. A half-rate loop-unrolled DFE with one tap and two 1:8 transistor deserialisers follow. Vctrl also feeds the filters of the other two data lanes.

The filter follows the clock-loss tracking equaliser of Kim, Kim, Shon and Kim, "A Continuous-time Equalizer adopting a Clock Loss Tracking Technique for Digital Display Interface" (Journal of the Institute of Electronics Engineers of Korea, 2008, sections II and III). The detector's reference differs from it, because it is ratiometric to the clock pins' common mode.

## Block diagram

```
 rxp/rxn --pad-- term --+-- ctle_stage(cal) -- ctle_stage --+-- dfe_slice even (ck0)   -- deser -- word[7:0]
                        |        ^              ^           +-- dfe_slice odd  (ck180) -- deser -- word[15:8]
                        |        +---- vctrl ---+                  ^ thr_dac x4 (codes from the logic)
 ckp/ckn --pad-- term --+-- bottom_hold --+-- vctrl_amp -- vctrl -- vctrl_load (two more lanes)
                        +-- ref_gen ------+
                        +-- ck_detect -- ck_present
 ck0/ck180 -- clk_buf -- slicers, deser, clk_div -- word_clk          bias -- every analog block
```

Each leaf block is one SPICE subcircuit in `blocks/`. The hierarchy files `rx_data_lane.sp`, `clk_lane.sp` and `hutqal_rx.sp` only instantiate leaf blocks and carry estimated wire capacitors.

## Results

All figures come from schematic simulations in ngspice (transistors, the kit's res_high_po and cap_mim_m3_1, junction areas and estimated wire capacitance). No block is drawn yet, so none is extracted, and the model gives no figure of its own yet. Each figure was printed by the bench named beside it in one `signoff run signoff/hutqal.toml` of the committed design, at the corner given.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| PRBS7 errors, 16 dB cable | 0 | 0 | 0 | 0 | lane |
| PRBS7 bits compared | at least 127 | 160 | 160 | 160 | lane |
| CTLE eye with h1 removed, 16 dB cable | at least 60 mV at ss | 244 mV | 240 mV | 213 mV | lane |
| Energy per bit | at most 25 pJ at tt | 16.2 pJ | 14.4 pJ | 18.9 pJ | lane |
| Vctrl deviation while bits are compared | at most 5 % | 2.9 % | 2.3 % | 2.9 % | lane |
| Peaking less cable loss, 4 / 10 / 16 dB | within 3 dB | +0.14 / +0.32 / -0.03 dB | +0.03 / -0.27 / -1.16 dB | +1.03 / +0.93 / -0.19 dB | detector |
| Peaking less cable loss under mismatch, 4 samples on 4 and 16 dB | within 3 dB | -5.44 dB worst, unmet | | | detector |
| Vctrl settling after preset, worst cable | at most 2 us | 0.96 us | 1.45 us | 0.62 us | detector |
| Hold node below vdd, worst cable | at least 0.3 V | 0.55 V | 0.61 V | 0.51 V | detector |

The lane bench settles the detector on the 16 dB cable, takes the pulse response of the whole receiver about a balanced source, chooses the sampling phase and h1 from it by peak-distortion analysis, writes the h1 code into the four threshold DACs with zero trim, and then runs 400 bits of PRBS7 through both cables and the whole transistor receiver. The slicer offsets are not trimmed in this run, because the logic does not exist yet and the run has no mismatch.

At tt the 26.6 mW of vdd splits into 17.2 mW of data-pin termination (10 mA average from the transmitter) and 9.4 mW of circuits, of which the two CTLE stages take about 6.2 mW (1.72 mA a stage in `ctle_dc`), the clock buffers 1.7 mW into estimated loads and the deserialisers and divider 0.38 mW (`deser_tran`), and each slicer pair 0.31 mW and each threshold DAC 0.18 mW (`slicer_tran`). A third of vdd_det adds 0.12 mW. The clock-pin termination (17.2 mW on vdd_ckterm) is reported and not counted.

Rows not met or not built yet, and the parts still to come (logic, model bench, offset bench, slicer layout, flow and faults), stand in `signoff/pending`.

## Running it

The project needs these tools on the PATH: `signoff` (the sign-off command of this machine), `ngspice` and `make`, and the SKY130 kit under `$PDK_ROOT`. Python packages are listed in `requirements.txt`.

| Command | What it does |
|---|---|
| `make lane` | Runs the whole lane at tt and prints its figures (`signoff sim signoff/hutqal.toml lane --corner tt`). |
| `make test` | Runs the tests: pytest, then `signoff run` on each configuration in `signoff/`. |

Only `SIGNOFF PASS` on the last line of `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, which lists each row not yet met with its best figure and each part not yet built.

## Layout of the repository

| Folder | Contents |
|---|---|
| blocks/ | leaf blocks and hierarchy files |
| benches/ | decks, sources, channel, bench scripts |
| model/ | cable model, peak-distortion analysis and measurement code |
| signoff/ | configuration, the locked limits copy, pending list |
| doc/ | design review, design notes, plots |
| tests/ | pytest, with cases/ and fixtures/ |
