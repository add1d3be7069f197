.subckt thr_dac code7 code6 code5 code4 code3 code2 code1 code0 thp thn ibias vdd vss

* BIAS MIRROR
* Unit device carries one current unit (about 0.11 uA). The diode is 180 units, so it sinks the 20 uA ibias.
xmd ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 m=180 ad=0.145 as=0.145 pd=1.58 ps=1.58

* LOADS
xrp vdd thp vss sky130_fd_pr__res_high_po w=0.69 l=22.8
xrn vdd thn vss sky130_fd_pr__res_high_po w=0.69 l=22.8

* COMMON-MODE SINKS
xmcp thp ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 m=214 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmcn thn ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 m=214 ad=0.145 as=0.145 pd=1.58 ps=1.58

* CODE INVERTERS
xip7 cb7 code7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xin7 cb7 code7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip6 cb6 code6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xin6 cb6 code6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip5 cb5 code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xin5 cb5 code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip4 cb4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xin4 cb4 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip3 cb3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xin3 cb3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip2 cb2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xin2 cb2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip1 cb1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xin1 cb1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip0 cb0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xin0 cb0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* BINARY SOURCES
xms7 s7 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 m=128 ad=0.145 as=0.145 pd=1.58 ps=1.58
xms6 s6 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 m=64 ad=0.145 as=0.145 pd=1.58 ps=1.58
xms5 s5 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 m=32 ad=0.145 as=0.145 pd=1.58 ps=1.58
xms4 s4 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 m=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xms3 s3 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xms2 s2 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xms1 s1 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xms0 s0 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* The fixed unit into thp takes out the half step that offset-binary steering leaves at code 0.
xmsh thp ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* STEERING SWITCHES
* The sign bit steers the other way, so a set code7 lowers thp.
xwp7 thp code7 s7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwn7 thn cb7 s7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwp6 thp cb6 s6 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwn6 thn code6 s6 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwp5 thp cb5 s5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwn5 thn code5 s5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwp4 thp cb4 s4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xwn4 thn code4 s4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xwp3 thp cb3 s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xwn3 thn code3 s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xwp2 thp cb2 s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xwn2 thn code2 s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xwp1 thp cb1 s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xwn1 thn code1 s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xwp0 thp cb0 s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xwn0 thn code0 s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* OUTPUT DECOUPLING
* Holds thp and thn against the StrongARM kickback, which the 11 kohm loads alone would let through.
xcp thp vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcn thn vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
.ends thr_dac
