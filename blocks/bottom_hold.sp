.subckt bottom_hold ckp ckn preset vbh ibias vdd vss

* BIAS
xnb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnsp shp ibias vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 15 uA
xnsn shn ibias vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnbl bleed_ref ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.37 uA bleed unit
xpbd bleed_ref bleed_ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LEVEL SHIFT
xnfp vdd ckp shp vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ about 0.65 V down, wide for a stiff source
xnfn vdd ckn shn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16

* HOLD
* The diode current returns through the follower sink, as the replica current
* does in ref_gen, so both shifts see the same load.
xndp vbh vbh shp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ weak inversion, 36 mV per e-fold
xndn vbh vbh shn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xpbl vbh bleed_ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ droop under 1 mV per clock period
xch vbh vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pF, about 0.35 us with the bleed

* PRESET
* Preset also pulls both shifted pins to vdd, so the diodes are off while
* the hold is lifted and the switch carries no diode current.
xpi presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni presetb preset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpph vbh presetb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xppp shp presetb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xppn shn presetb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bottom_hold
