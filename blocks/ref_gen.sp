.subckt ref_gen ckp ckn vref ibias vdd vss

* BIAS
xnb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt tail ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xno ref_pin ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA
xns shr ibias vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same 15 uA as the bottom_hold followers
xnbl bleed_ref ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3 mult=3 $ three bleed units
xpbd bleed_ref bleed_ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3 mult=3

* PIN COMMON MODE
xrcp ckp cm vss sky130_fd_pr__res_high_po w=0.35 l=100
xrcn ckn cm vss sky130_fd_pr__res_high_po w=0.35 l=100
xccm cm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 90 ns with the two legs

* ALPHA FRACTION
* ref_pin = cm - alpha (vdd - cm), with alpha = xr2/xr1 = 0.82.
xn1 d1 fb tail vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2 d2 cm tail vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ large, since the loads' mismatch reaches ref_pin almost undivided
xp2 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xp3 ref_pin d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32 $ density of xp2, no systematic offset
xcc d2 ref_pin sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ Miller, 3.2 pF for the large load mirror
xr1 vdd fb vss sky130_fd_pr__res_high_po w=0.35 l=100
xr2 fb ref_pin vss sky130_fd_pr__res_high_po w=0.35 l=82.2

* LEVEL SHIFT AND REPLICA DIODE
* The hold diodes conduct only near each bottom, at about three times the
* bleed, so the replica runs at three bleed units.
xnf vdd ref_pin shr vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xnr vref vref shr vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xprs vref bleed_ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3 mult=3
xcr vref vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.ends ref_gen
