.subckt thr_dac code7 code6 code5 code4 code3 code2 code1 code0 cal thp thn iref vcm vdd vss

* UNIT BIAS
* Groups of unit devices carry mult equal to m, so a mismatch run draws one
* threshold shift for the whole group area and not for a single unit.
* The step is 2 R_L iref/30, and iref is a bandgap voltage over a resistor of
* the loads' own type, so the step is flat in temperature and supply.
* A unit of 0.5 uA on 32 um2 runs in strong inversion, where its current error is
* about 0.6 % at one sigma. The step from code -1 to 0 moves every unit, so its error
* is about 16 times that, 0.09 LSB, against 0.9 LSB with 0.1 uA units in weak inversion.
xmd iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 m=30 mult=30 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 15 uA from iref, 0.5 uA a unit

* LOADS
* R_L sets the step with the unit current. R_C, shared by both sides, carries the
* constant total and drops most of the common mode, so the sinks stay small.
xrc vdd top vss sky130_fd_pr__res_high_po w=0.69 l=1.6 $ 1.2 kohm
xrp top thp vss sky130_fd_pr__res_high_po w=0.69 l=5.7 $ 3.2 kohm, 1.6 mV a unit
xrn top thn vss sky130_fd_pr__res_high_po w=0.69 l=5.7

* CODE INVERTERS
xip7 code7_n code7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin7 code7_n code7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip6 code6_n code6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin6 code6_n code6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip5 code5_n code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin5 code5_n code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip4 code4_n code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin4 code4_n code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip3 code3_n code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin3 code3_n code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip2 code2_n code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin2 code2_n code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip1 code1_n code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin1 code1_n code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip0 code0_n code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin0 code0_n code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xipc cal_n cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinc cal_n cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BINARY SOURCES
xms7 source7 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 m=128 mult=128 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ l=16 keeps the ratio as the drain voltage moves with the code
xms6 source6 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 m=64 mult=64 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms5 source5 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 m=32 mult=32 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms4 source4 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 m=16 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms3 source3 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms2 source2 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms1 source1 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms0 source0 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* One fixed unit into thp removes the half step that the offset-binary steering leaves at code 0.
xmsh thp iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* In cal a second unit into thp lowers the threshold by half a step, so the trim
* search, which keeps the last code below the offset, ends within half a step.
* Out of cal the unit is dumped into vdd and stays saturated.
xmsc source_cal iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwpc thp cal source_cal vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwdc vdd cal_n source_cal vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* STEERING SWITCHES
* A set bit pulls its current from thn and raises thp-thn, except the sign bit, which steers the other way.
* The upper switches are wider so that every source node settles near the same voltage.
xwp7 thp code7 source7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwn7 thn code7_n source7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwp6 thp code6_n source6 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwn6 thn code6 source6 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwp5 thp code5_n source5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwn5 thn code5 source5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwp4 thp code4_n source4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwn4 thn code4 source4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwp3 thp code3_n source3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwn3 thn code3 source3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwp2 thp code2_n source2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwn2 thn code2 source2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwp1 thp code1_n source1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwn1 thn code1 source1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwp0 thp code0_n source0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwn0 thn code0 source0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* COMMON-MODE SINKS
* The gate vcm comes from the common-mode loop in iref, which serves all four
* DACs. The sinks mirror its diode xcmd and must keep its w and l.
xcmp thp vcm vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmn thn vcm vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DECOUPLING
* About 0.5 pF on each output, because the 15.6 kohm loads alone would let the slicer kickback through.
xcp thp vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcn thn vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
.ends thr_dac
