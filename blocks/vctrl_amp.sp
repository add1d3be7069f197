.subckt vctrl_amp vbh vref vctrl ibias vdd vss

* BIAS
xnb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt1 s1 ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA
xnt2 s2 ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnr rep_ref ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 uA, the mid-cable Vctrl current
xpr rep_ref rep_ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DEGENERATED INPUT PAIR
xn1 d1 vbh s1 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ wide, so 2/gm is small beside xrs
xn2 d2 vref s2 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xrs s1 s2 vss sky130_fd_pr__res_high_po w=0.35 l=58.3 $ gain about 3.4 with xrl

* OUTPUT STAGE
xp1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ long, output resistance well above xrl
xp2 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xp3 vctrl d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xp4 d4 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xn4 d4 d4 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xn3 vctrl d4 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xrl vctrl vrep vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100k against 30k in the replica

* HIGH-LOSS GAIN STEP
* Above the mid cable the CTLE needs about twice the Vctrl per dB. A second pair
* adds its xnk current beyond the xpt level, which it reaches at vbh = vref.
xnta sa ibias vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=1 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 4 uA
xntb sb ibias vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=1 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
xnk knee vbh sa vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xnkb vdd vref sb vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xrk sa sb vss sky130_fd_pr__res_high_po w=0.35 l=27.2
xpt knee rep_ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.2 l=4 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ 4 uA
xpk knee knee vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpk2 vctrl knee vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ twice the excess

* VCTRL DEVICE REPLICA
* The output swings about the gate voltage at which the ctle_stage Vctrl device
* carries the rep_ref current, so the mid-cable boost tracks the corner.
xpm vrep rep_ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmv vrep vrep nrv vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrv nrv vss vss sky130_fd_pr__res_high_po w=0.5 l=31.93

.ends vctrl_amp
