* CTLE stage 1 DC transfer and output common mode

* SUPPLIES AND CONTROLS
vdd vdd 0 {vdd}
vstage1 vdd vdd_stage1 0
vbench vbench 0 {vdd}
vvctrl vctrl 0 1.3
vcal cal 0 0

* BENCH SOURCE
* The steering source isteer moves current from one pin to the other on top of
* the balanced 10 mA per pin, so 10 mA of steering is a full 20 mA swing.
rback_p vbench rxp 50
rback_n vbench rxn 50
isource_p rxp 0 10m
isource_n rxn 0 10m
isteer rxp rxn dc 0 pulse(0 0 1n 0.1n 0.1n 1u 2u)

* RECEIVER
xbias ibias_ctle1 ibias_ctle2 ibias_bh ibias_ref ibias_amp ibias_ckd
+ ibias_dac ibias_dcoc vdd 0 bias
xterm rxp rxn vdd term
xstage1 rxp rxn stage1_p stage1_n vctrl cal ibias_ctle1 vdd_stage1 0 ctle_stage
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

* TRANSFER AT FULL BOOST
* The dcoc loop would null a DC sweep, so each point is a step from the DC
* point, read 11 ns after it. By then R1 C1 and the kick through the correction
* pair's gate have settled, while the integrator has hardly moved. Without dcoc
* this reads within 0.002 dB of a DC sweep at tt.
alter isteer dc = 1m
op
let pin_ohm = (v(rxn) - v(rxp)) / 1m
set pin_ohm = "$&pin_ohm"
alter isteer dc = 0
setplot const
let steps = vector(4)
let steps[0] = 0.01 / $pin_ohm
let steps[1] = -0.01 / $pin_ohm
let steps[2] = 0.5 / $pin_ohm
let steps[3] = -0.5 / $pin_ohm
let vin = vector(4)
let vout = vector(4)
let k = 0
while k lt 4
  let step = steps[k]
  alter @isteer[pulse] = [ 0 $&step 1n 0.1n 0.1n 1u 2u ]
  tran 10p 12n 0 10p
  let vin_now = v(rxp) - v(rxn)
  let vout_now = v(stage1_p) - v(stage1_n)
  let const.vin[const.k] = vin_now[length(vin_now) - 1]
  let const.vout[const.k] = vout_now[length(vout_now) - 1]
  destroy
  setplot const
  let k = k + 1
end
alter @isteer[pulse] = [ 0 0 1n 0.1n 0.1n 1u 2u ]
let gain_small = (vout[1] - vout[0]) / (vin[1] - vin[0])
let out_high = vout[3]
let out_low = vout[2]
let compression = -20 * log10((out_high - out_low) / (gain_small * (vin[3] - vin[2])))
let gain_db = 20 * log10(gain_small)
echo "gain_small = $&gain_small"
echo "out_high = $&out_high"
echo "out_low = $&out_low"
echo "compression_db = $&compression"
echo "dc_gain_db = $&gain_db"

* COMMON MODE AND CURRENT
op
let stage_current = i(vstage1) * 1000
let cm = (v(stage1_p) + v(stage1_n)) / 2
let error = abs(cm - v(vdd) + 0.45) * 1000
set supply = "$&v(vdd)"
set cm_max = "$&cm"
set error_max = "$&error"
echo "stage_current_ma = $&stage_current"
alter vvctrl dc = 0.4
op
let cm = (v(stage1_p) + v(stage1_n)) / 2
let error = abs(cm - v(vdd) + 0.45) * 1000
set cm_min = "$&cm"
set error_min = "$&error"
alter vcal dc = $supply
op
let cm = (v(stage1_p) + v(stage1_n)) / 2
let error = abs(cm - v(vdd) + 0.45) * 1000
set cm_cal = "$&cm"
compose errors values $error_max $error_min $&error
let worst = vecmax(errors)
echo "out_cm_max_boost_v = $cm_max"
echo "out_cm_min_boost_v = $cm_min"
echo "out_cm_cal_v = $cm_cal"
echo "out_cm_error_mv = $&worst"
compose levels values $cm_max $cm_min $cm_cal
let spread = vecmax(abs(levels - mean(levels))) * 1000
echo "out_cm_spread_mv = $&spread"
.endc
.end
