.subckt vctrl_amp vbh vref vctrl ibias vdd vss

* BIAS
xnb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xnt1 s1 ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ 20 uA, long, since tail mismatch reaches vctrl undivided
xnt2 s2 ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xnr rep_ref ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA, the mid-cable Vctrl current
xpr rep_ref rep_ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* DEGENERATED INPUT PAIR
xn1 d1 vbh s1 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ wide, so 2/gm is small beside xrs
xn2 d2 vref s2 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xrs s1 s2 vss sky130_fd_pr__res_high_po w=0.35 l=28.9 $ 30 kohm, low so that a copy's mismatch stays small beside the signal current

* OUTPUT STAGE
xp1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32 $ long, output resistance well above xrl
xp2 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xp3 vctrl d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xp4 d4 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xn4 d4 d4 vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xn3 vctrl d4 vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xrl vctrl vrep vss sky130_fd_pr__res_high_po w=0.35 l=31 $ gain about 3.6 with the replica's 30 kohm

* HIGH-LOSS GAIN STEP
* Above the mid cable the CTLE needs about twice the Vctrl per dB. A second pair
* adds its xnk current beyond the xpt level, which it reaches at vbh = vref.
xnta sa ibias vss vss sky130_fd_pr__nfet_01v8 w=3.22 l=4 nf=1 ad=0.9338 as=0.9338 pd=7.02 ps=7.02 $ 4 uA
xntb sb ibias vss vss sky130_fd_pr__nfet_01v8 w=3.22 l=4 nf=1 ad=0.9338 as=0.9338 pd=7.02 ps=7.02
xnk knee vbh sa vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xnkb vdd vref sb vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xrk sa sb vss sky130_fd_pr__res_high_po w=0.35 l=13.6
xpt knee rep_ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=8 nf=1 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ 4 uA
xpk knee knee vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ small, so the knee node stays fast at a few uA
xpk2 vctrl knee vdd vdd sky130_fd_pr__pfet_01v8_lvt w=22.4 l=4 nf=2 ad=6.496 as=6.496 pd=45.96 ps=45.96 $ 2.8 times the excess

* VCTRL DEVICE REPLICA
* The output swings about the gate voltage at which the ctle_stage Vctrl device
* carries the rep_ref current, so the mid-cable boost tracks the corner.
xpm vrep rep_ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmv vrep vrep nrv vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrv nrv vss vss sky130_fd_pr__res_high_po w=0.5 l=31.93

.ends vctrl_amp
