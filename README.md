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

RESULTS_TABLE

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
