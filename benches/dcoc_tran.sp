* Hutqal dcoc loop: residual and settling after cal release, high-pass corner and range

* SUPPLIES AND CONTROLS
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vvctrl vctrl 0 1.3
vcal cal 0 dc 0 pulse({vdd} 0 0.1u 0.1n 0.1n 10u 20u)

* BENCH SOURCE
* isteer moves current from rxp to rxn on top of the balanced 10 mA per pin.
* Its DC value stands for stage 1's live offset, which reaches the slicers only
* while stage 1 is out of cal.
rback_p vbench rxp 50
rback_n vbench rxn 50
isource_p rxp 0 10m
isource_n rxn 0 10m
isteer rxp rxn dc 0 ac 1

* RECEIVER
xbias ibias_ctle1 ibias_ctle2 ibias_bh ibias_ref ibias_amp ibias_ckd
+ ibias_dac ibias_dcoc vdd 0 bias
xterm rxp rxn vdd term
xstage1 rxp rxn stage1_p stage1_n vctrl cal ibias_ctle1 vdd 0 ctle_stage
xstage2 stage1_p stage1_n ctle_p ctle_n vctrl 0 ibias_ctle2 vdd 0 ctle_stage
xdcoc ctle_p ctle_n stage1_p stage1_n ibias_dcoc vdd dcoc_vss dcoc
vdcoc_vss dcoc_vss 0 0

* LOADS
* The four slicers' input devices are 3 to 8 fF each, so 40 fF stands for their
* gates beside the 20 fF wire estimate of the lane.
cw_stage1_p stage1_p 0 10f
cw_stage1_n stage1_n 0 10f
cw_ctle_p ctle_p 0 20f
cw_ctle_n ctle_n 0 20f
cg_ctle_p ctle_p 0 40f
cg_ctle_n ctle_n 0 40f

* UNUSED BIAS OUTPUTS
xdiode_bh ibias_bh ibias_bh 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_ref ibias_ref ibias_ref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_amp ibias_amp ibias_amp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_ckd ibias_ckd ibias_ckd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_dac0 ibias_dac ibias_dac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1

* RANGE
* Past its range the pair is fully steered and the slicer input follows the
* applied offset at the open-loop gain. Extended back to zero offset, the line
* through each end of the sweep lies one full correction away from the balanced
* level.
* Under the HSPICE mode every point of a DC sweep is solved from scratch, and plain Newton fails
* at nearly every one, so the sweep starts each point at gmin stepping.
option noopiter
dc isteer -6m 6m 0.1m
option noopiter=0
let slicer = v(ctle_p) - v(ctle_n)
let steer = vector(length(slicer)) * 0.1m - 6m
let last = length(steer) - 1
let middle = floor(last / 2)
let slicer_zero = slicer[middle]
let slope_high = (slicer[last] - slicer[last - 2]) / (steer[last] - steer[last - 2])
let slope_low = (slicer[2] - slicer[0]) / (steer[2] - steer[0])
let slope_zero = (slicer[middle + 1] - slicer[middle - 1]) / (steer[middle + 1] - steer[middle - 1])
let reach_high = abs(slicer_zero - (slicer[last] - slope_high * steer[last])) * 1000
let reach_low = abs(slicer_zero - (slicer[0] - slope_low * steer[0])) * 1000
let open_gain = (slope_high + slope_low) / 2
let suppression = open_gain / slope_zero
compose reaches values $&reach_high $&reach_low
let range_mv = vecmin(reaches)
echo "range_high_mv = $&reach_high"
echo "range_low_mv = $&reach_low"
echo "range_mv = $&range_mv"
echo "open_gain_mv_per_ma = $&open_gain"
echo "suppression = $&suppression"

* HIGH-PASS CORNER
* Stage 1 live at the balanced DC point, pins to slicer input.
setplot const
let steer_offset = 0.015 / abs(dc1.open_gain)
alter isteer dc = 0
ac dec 20 1k 100meg
let gain_db = db((v(ctle_p) - v(ctle_n)) / (v(rxp) - v(rxn)))
meas ac band_db find gain_db at=25meg
let target = band_db - 3.0103
meas ac corner_hz when gain_db=target cross=1
let corner_khz = corner_hz / 1000
echo "band_db = $&band_db"
echo "corner_khz = $&corner_khz"

* DC LEVELS WITH A 3 SIGMA STAGE 1 OFFSET
* The steer gives 15 mV at the slicers through the open loop.
setplot const
alter isteer dc = $&steer_offset
op
let live = v(ctle_p) - v(ctle_n)
let rail = v(vdd)
let dcoc_ua = i(vdcoc_vss) * 1e6
echo "dcoc_ua = $&dcoc_ua"

* CAL RELEASE
alter vcal dc = $&rail
tran 2n 5u 0 5n
let slicer = v(ctle_p) - v(ctle_n)
meas tran level_cal find slicer at=0
let residual_mv = abs(op1.live - level_cal) * 1000
let error = abs(slicer - op1.live)
meas tran settled_s when error=1m cross=last
meas tran error_end find error at=5u
let settle_us = (settled_s - 0.1u) * 1e6

* A loop still outside the band at the end of the run gets a settling time
* that fails the row, since the last crossing would then be an early one.
let settle_us = settle_us + (error_end ge 1m) * 1000
let deviation = slicer - op1.live
meas tran deviation_high max deviation from=0.1u to=5u
meas tran deviation_low min deviation from=0.1u to=5u
let high = abs(deviation_high)
let low = abs(deviation_low)
let overshoot_pct = 100 * ((high lt low) * high / low + (high ge low) * low / high)
let steer_ma = const.steer_offset * 1000
echo "offset_steer_ma = $&steer_ma"
echo "residual_mv = $&residual_mv"
echo "settle_us = $&settle_us"
echo "overshoot_pct = $&overshoot_pct"
.endc
.end
