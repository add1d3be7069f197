.subckt bias ibias_ctle1 ibias_ctle2 ibias_bh ibias_ref ibias_amp ibias_ckd
+ ibias_dac ibias_dcoc vdd vss

* BETA MULTIPLIER
xmn1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2 vbp vbn vrs vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ K = 4
xrs vrs vss vss sky130_fd_pr__res_high_po w=1 l=17.2 $ 20 uA at tt
xmp1 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xmp2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* START-UP
* With no current vbn sits at ground and the weak pull-up holds vstart high, so
* xmst pulls vbp down and the PMOS pair feeds vbn until the core conducts. Once
* vbn is up, xmns drags vstart to within about 10 mV of ground and xmst is off.
* xmst keeps vbp and vbn apart: joined, the core would be a PMOS diode over an
* NMOS diode, which rests at a tenth of its current at 1.71 V and 0 C.
xmps vstart vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 1.4 uA at tt, weak beside xmns
xmns vstart vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmst vbp vstart vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small: it only has to turn the PMOS pair on

* OUTPUT MIRRORS
xo1 ibias_ctle1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ l=2 holds 20 uA from 0.3 to 1.2 V
xo2 ibias_ctle2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xo3 ibias_bh vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xo4 ibias_ref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xo5 ibias_amp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xo6 ibias_ckd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xo7 ibias_dac vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xo8 ibias_dcoc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

.ends bias
