.subckt ctle_stage inp inn outp outn vctrl cal ibias vdd vss

* BIAS AND CAL LOGIC
xnb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit mirror device, 20 uA
xcalp calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcaln calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* GATE BIASES
xrbd vdd vbd vss sky130_fd_pr__res_high_po w=0.5 l=10.19 $ dummy gates about 0.15 V below vdd
xrb vbd vb34 vss sky130_fd_pr__res_high_po w=0.5 l=17.69 $ vb34 about 0.4 V below vdd
xnvb vb34 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcvb vb34 vss sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14
xcvbd vbd vss sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14

* VCTRL STEERING
* xt34 and xtd share a fixed total of 50 units, so the load current and the
* output common mode do not move with vctrl. Above about 1.2 V xmv starves xnd
* and the M3,4 current saturates at full boost.
* Groups of unit devices carry mult equal to m, so a mismatch run draws one
* threshold shift for the whole group area and not for a single unit.
* At low boost the M3,4 current is the difference of two 20 uA copies, so the
* copies' mismatch shows undivided. The steering devices are therefore long
* (L = 1 um for the NMOS set that xt34 and xtd mirror, 16/4 um for the PMOS set).
xnref pref ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpref pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xpctl nctl pref vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xplive nlive pref vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xsw nctl calb nv vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens in cal
xmv nv vctrl nrv vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ the only device on vctrl
xrv nrv vss vss sky130_fd_pr__res_high_po w=0.5 l=31.93
xnd nctl nctl vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnd2 nlive nctl vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xne nlive nlive vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoff34 nlive cal vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ without it M3,4 keep about 30 uA in cal
xt34 s34 nlive vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=50 mult=50
xtd sd nctl vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=50 mult=50

* M1,2 TAILS
* In cal the M1,2 tail bias is moved onto xtc, so with xsw open every signal
* current of the stage flows in the dummy pair and the outputs keep their level.
xg12 ibias calb ng12 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg12off ng12 cal vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgd ibias cal ngd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgdoff ngd calb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt1 s1 ng12 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=22 mult=22
xt2 s2 ng12 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=22 mult=22
xtc sd ngd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=44 mult=44

* BROADBAND PAIR
xm1 outn inp s1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xm2 outp inn s2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xrs s1 s2 vss sky130_fd_pr__res_high_po w=1 l=1.6 $ 0.35 dB compression at 0.5 V differential

* HIGH-PASS PAIR
xc1p inp g3 sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25 $ C1, seven times the gate of M3
xc1n inn g4 sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xr1p g3 vb34 vss sky130_fd_pr__res_high_po w=2 l=4.61 $ R1, pole near 490 MHz with C1 and the gate
xr1n g4 vb34 vss sky130_fd_pr__res_high_po w=2 l=4.61
xm3 outn g3 s34 vss sky130_fd_pr__nfet_01v8 w=40 l=0.2 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
xm4 outp g4 s34 vss sky130_fd_pr__nfet_01v8 w=40 l=0.2 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64

* NEUTRALISATION
xcnp inp outp sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24 $ cancels the overlap of M1 and M3, so data stays out in cal
xcnn inn outn sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24

* DUMMY PAIR
xmdp outn vbd sdp vss sky130_fd_pr__nfet_01v8 w=30 l=0.7 nf=6 ad=8.7 as=8.7 pd=63.48 ps=63.48 $ long and degenerated, because its offset is trimmed in cal and gone after release
xmdn outp vbd sdn vss sky130_fd_pr__nfet_01v8 w=30 l=0.7 nf=6 ad=8.7 as=8.7 pd=63.48 ps=63.48 $ l doubled off the signal path, drain load unchanged
xrdp sdp sd vss sky130_fd_pr__res_high_po w=16 l=9.68 $ same resistance as w=4 l=2.42 with 16 times the area, for matching
xrdn sdn sd vss sky130_fd_pr__res_high_po w=16 l=9.68 $ likewise

* LOADS
xrlp vdd outp vss sky130_fd_pr__res_high_po w=4 l=4.76 $ RD, 0.44 V drop at tt
xrln vdd outn vss sky130_fd_pr__res_high_po w=4 l=4.76

.ends ctle_stage
