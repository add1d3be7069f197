.subckt clk_buf ck0_in ck180_in ck0 ck0b ck180 ck180b vdd vss

* PHASE 0 TRUE
xnpre0 pre0 ck0_in vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xppre0 pre0 ck0_in vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74
xndrv0 ck0 pre0 vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.15 nf=3 ad=3.19 as=3.19 pd=23.74 ps=23.74 $ about 105 fF of slicer, deserialiser and divider
xpdrv0 ck0 pre0 vdd vdd sky130_fd_pr__pfet_01v8 w=30.8 l=0.15 nf=8 ad=8.932 as=8.932 pd=66.24 ps=66.24

* PHASE 0 COMPLEMENT
* Three light stages line up with the two heavy stages of the true output.
xncmp0a cmp0_a ck0_in vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcmp0a cmp0_a ck0_in vdd vdd sky130_fd_pr__pfet_01v8 w=10.4 l=0.15 nf=3 ad=3.016 as=3.016 pd=22.54 ps=22.54
xncmp0b cmp0_b cmp0_a vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpcmp0b cmp0_b cmp0_a vdd vdd sky130_fd_pr__pfet_01v8 w=7.8 l=0.15 nf=2 ad=2.262 as=2.262 pd=16.76 ps=16.76
xncmp0c ck0b cmp0_b vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16 $ about 40 fF of slicer and wire
xpcmp0c ck0b cmp0_b vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=0.15 nf=4 ad=3.77 as=3.77 pd=28.32 ps=28.32

* PHASE 180 TRUE
xnpre180 pre180 ck180_in vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xppre180 pre180 ck180_in vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74
xndrv180 ck180 pre180 vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.15 nf=3 ad=3.19 as=3.19 pd=23.74 ps=23.74
xpdrv180 ck180 pre180 vdd vdd sky130_fd_pr__pfet_01v8 w=30.8 l=0.15 nf=8 ad=8.932 as=8.932 pd=66.24 ps=66.24

* PHASE 180 COMPLEMENT
xncmp180a cmp180_a ck180_in vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcmp180a cmp180_a ck180_in vdd vdd sky130_fd_pr__pfet_01v8 w=10.4 l=0.15 nf=3 ad=3.016 as=3.016 pd=22.54 ps=22.54
xncmp180b cmp180_b cmp180_a vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpcmp180b cmp180_b cmp180_a vdd vdd sky130_fd_pr__pfet_01v8 w=7.8 l=0.15 nf=2 ad=2.262 as=2.262 pd=16.76 ps=16.76
xncmp180c ck180b cmp180_b vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xpcmp180c ck180b cmp180_b vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=0.15 nf=4 ad=3.77 as=3.77 pd=28.32 ps=28.32

.ends clk_buf
