.subckt dcoc sense_p sense_n corr_p corr_n ibias vdd vss

* BIAS
xnb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ l=1 throughout, so the tail holds its current as the steering moves its drain
xtota ota_tail ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about 2 uA, which sets the corner with xcint
xtref vref ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtsec vint ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtcorr corr_tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=12 mult=12 $ 12 units, see below

* REFERENCE GATE
xrref vdd vref vss sky130_fd_pr__res_high_po w=0.35 l=118 $ vref about 0.5 V below vdd, so vint can steer the pair fully either way
xcref vref vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* SENSE FILTER
* About 94 kOhm and 0.2 pF, a pole near 7 MHz, so the first stage sees little
* data. The narrow poly keeps its own capacitance on ctle_p/n near 1 fF.
xrfp sense_p fp vss sky130_fd_pr__res_high_po w=0.35 l=100
xrfn sense_n fn vss sky130_fd_pr__res_high_po w=0.35 l=100
xcfp fp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcfn fn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* INTEGRATOR
* The second stage inverts, so fp drives the output side of the first stage.
* The mirror is lvt because pfet_01v8 needs about 1.15 V of Vsg at 1 uA, which
* would put the input pair in triode at the slicers' common mode.
xina vm fn ota_tail vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinb first fp ota_tail vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpm vm vm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpo first vm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xps vint first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5 mult=5 $ five mirror units against xtsec, so the first stage rests balanced
xcint vint first sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ Miller integrating capacitor, 1.17 pF

* CORRECTION PAIR
* Stage 1's own output resistance brings its load to about 385 ohm, so the
* pair needs about 200 uA fully steered to reach 44 mV at the slicers. The
* tail's common-mode share lowers stage 1's output common mode by about 50 mV.
xcp corr_p vint sp vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ lvt for tail headroom with the gate at vref
xcn corr_n vref sn vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
xrsp sp corr_tail vss sky130_fd_pr__res_high_po w=2 l=2.46 $ 600 ohm, keeps the pair's noise at the slicers under 1 %
xrsn sn corr_tail vss sky130_fd_pr__res_high_po w=2 l=2.46

.ends dcoc
