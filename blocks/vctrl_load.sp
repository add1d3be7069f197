.subckt vctrl_load vctrl vdd vss

* Four copies of the ctle_stage Vctrl device with its source resistor. The drains
* go to vdd so that each copy stays saturated and shows the gate the same Cgs.
xmv vdd vctrl nrv vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4
xrv nrv vss vss sky130_fd_pr__res_high_po w=0.5 l=31.93 m=4

.ends vctrl_load
