* CTLE boost at full Vctrl, pins to stage 2 output

* SUPPLIES AND CONTROLS
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vvctrl vctrl 0 1.3
vcal cal 0 0

* BENCH SOURCE
* Balanced 10 mA per pin, with a differential 1 V between zero-volt sources in series with the pins.
rback_p vbench src_p 50
rback_n vbench src_n 50
isource_p src_p 0 10m
isource_n src_n 0 10m
vin_p rxp src_p dc 0 ac 0.5
vin_n rxn src_n dc 0 ac -0.5

* RECEIVER
xbias ibias_ctle1 ibias_ctle2 ibias_bh ibias_ref ibias_amp ibias_ckd
+ ibias_dac ibias_dcoc vdd 0 bias
xterm rxp rxn vdd term
xstage1 rxp rxn stage1_p stage1_n vctrl cal ibias_ctle1 vdd 0 ctle_stage
xstage2 stage1_p stage1_n ctle_p ctle_n vctrl 0 ibias_ctle2 vdd 0 ctle_stage
xdcoc ctle_p ctle_n stage1_p stage1_n ibias_dcoc vdd 0 dcoc
cw_stage1_p stage1_p 0 10f
cw_stage1_n stage1_n 0 10f
cload_p ctle_p 0 60f
cload_n ctle_n 0 60f

* UNUSED BIAS OUTPUTS
xdiode_bh ibias_bh ibias_bh 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_ref ibias_ref ibias_ref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_amp ibias_amp ibias_amp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_ckd ibias_ckd ibias_ckd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_dac0 ibias_dac ibias_dac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1

* BOOST
* The low tone of the detector bench, 825 MHz / 32, lies above the dcoc loop's corner and below
* the stages' zeros, so it stands for the DC gain that the boost is taken over.
ac lin 33 25.78125e6 825e6
let gain = vdb(ctle_p, ctle_n)
let boost_db = gain[32] - gain[0]
print boost_db
.endc
.end
