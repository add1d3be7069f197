thr_dac DC transfer over all codes, against temperature and supply

* SUPPLIES
vsup vdd 0 {vdd}
vdac vdd vdd_dac 0
viref vdd vdd_iref 0
vbench bench 0 {vdd}
vvctrl vctrl 0 1.3

* CODE BITS AND CAL
* Codes are stepped in time, each held for a 100 ns slot and read at its end.
* A DC sweep needs gmin stepping at most codes, because each code inverter
* must flip within one Newton step, and takes minutes. Slot 0 holds code 0,
* slots 2 to 18 codes -64 to +64 in steps of 8, slots 21 to 276 every code,
* and slots 277 to 297 seven codes, each settling, then read with cal low and
* with cal high. Slots 1, 19 and 20 let the outputs settle after a large jump.
* Every floor takes half a unit of margin, because a solved node is never an
* exact integer.
.param period = 100n
bslot slot 0 v = floor(time / period + 0.8)
bcode code 0 v = v(slot) < 0.5 ? 0 : (v(slot) < 1.5 ? -64 : (v(slot) < 18.5 ? 8 * v(slot) - 80 :
+ (v(slot) < 20.5 ? -128 : (v(slot) < 276.5 ? v(slot) - 149 :
+ (v(slot) < 279.5 ? 0 : 51 * floor((v(slot) - 276.5) / 3) - 179)))))
bphase phase 0 v = (v(slot) > 276.5) * (v(slot) - 277 - 3 * floor((v(slot) - 276.5) / 3))
bcal cal 0 v = v(vdd) * (v(phase) > 1.5)
bunsigned unsigned 0 v = floor(v(code) + 0.5) + 256 * (v(code) < -0.5)
bb7 c7 0 v = v(vdd) * (floor((v(unsigned) + 0.5) / 128) - 2 * floor((v(unsigned) + 0.5) / 256))
bb6 c6 0 v = v(vdd) * (floor((v(unsigned) + 0.5) / 64) - 2 * floor((v(unsigned) + 0.5) / 128))
bb5 c5 0 v = v(vdd) * (floor((v(unsigned) + 0.5) / 32) - 2 * floor((v(unsigned) + 0.5) / 64))
bb4 c4 0 v = v(vdd) * (floor((v(unsigned) + 0.5) / 16) - 2 * floor((v(unsigned) + 0.5) / 32))
bb3 c3 0 v = v(vdd) * (floor((v(unsigned) + 0.5) / 8) - 2 * floor((v(unsigned) + 0.5) / 16))
bb2 c2 0 v = v(vdd) * (floor((v(unsigned) + 0.5) / 4) - 2 * floor((v(unsigned) + 0.5) / 8))
bb1 c1 0 v = v(vdd) * (floor((v(unsigned) + 0.5) / 2) - 2 * floor((v(unsigned) + 0.5) / 4))
bb0 c0 0 v = v(vdd) * (floor((v(unsigned) + 0.5) / 1) - 2 * floor((v(unsigned) + 0.5) / 2))

* BIAS AND REFERENCE
xbias ibias_ctle1 ibias_ctle2 ibias_bh ibias_ref ibias_amp ibias_ckd
+ ibias_dac ibias_dcoc vdd 0 bias
xiref iref_dac0 iref_dac1 iref_dac2 iref_dac3 vcm ibias vdd_iref 0 iref
vibias ibias_dac ibias 0

* DAC UNDER TEST
xdac c7 c6 c5 c4 c3 c2 c1 c0 cal thp thn iref_dac0 vcm vdd_dac 0 thr_dac

* SECOND DAC ON THE SAME VCM
* It stays at code 0 with cal low, and its output shows how far a code change
* of xdac moves the other DACs through the shared common-mode loop.
xother 0 0 0 0 0 0 0 0 0 thp_other thn_other iref_dac1 vcm vdd 0 thr_dac

* SLICER INPUT LEVEL
* Both stages as in the lane, with the pins balanced through the bench source.
rsrc_p bench rxp 50
rsrc_n bench rxn 50
isrc_p rxp 0 10m
isrc_n rxn 0 10m
xterm rxp rxn vdd term
xstage1 rxp rxn stage1_p stage1_n vctrl 0 ibias_ctle1 vdd 0 ctle_stage
xstage2 stage1_p stage1_n ctle_p ctle_n vctrl 0 ibias_ctle2 vdd 0 ctle_stage

* OTHER BIAS AND REFERENCE OUTPUTS
xdiode_bh ibias_bh ibias_bh 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_ref ibias_ref ibias_ref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_amp ibias_amp ibias_amp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_ckd ibias_ckd ibias_ckd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_dcoc ibias_dcoc ibias_dcoc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_iref2 iref_dac2 iref_dac2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 m=30 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_iref3 iref_dac3 iref_dac3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 m=30 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set noaskquit
set num_threads=1
* A tighter tolerance than the default keeps the read-out within 0.01 LSB.
option reltol=1e-4

* COMMON MODE AGAINST THE SLICER INPUT AT BOTH ENDS OF VCTRL
* At time zero the code is 0 and cal is low.
op
let cm_high = (v(thp) + v(thn)) / 2 - (v(ctle_p) + v(ctle_n)) / 2
let iref_supply = i(viref)
* The DAC's own supply current does not depend on the code, as every unit is always steered.
* It is read at this DC point, since the transient's supply currents swing by hundreds of uA
* from one time point to the next.
let dac_supply = i(vdac) + (i(vibias) + i(viref)) / 4
let rail = v(vdd)
set rail = "$&rail"
let corner_temp = @rsrc_p[temp]
set high_plot = $curplot
alter vvctrl 0.4
op
let cm_low = (v(thp) + v(thn)) / 2 - (v(ctle_p) + v(ctle_n)) / 2
let cm_diff = {$high_plot}.cm_high
if abs(cm_low) gt abs(cm_diff)
  let cm_diff = cm_low
end
set cm_plot = $curplot
alter vvctrl 1.3

* EVERY SLOT AT THE CORNER
* The units' shared gate line carries about 77 pF and settles in about a microsecond after a
* large code jump. A 12.5 ns step limit let the integration error on that line move the cal
* shift by up to 0.15 LSB from code to code, and 5 ns holds it within 0.03 LSB of a 2 ns run
* at the same cost.
tran 100n 29.7u 0 5n
linearize v(thp) v(thn) v(thp_other) v(thn_other)
set slots_plot = $curplot
let x = 8 * vector(17) - 64
let diff = v(thp) - v(thn)
let part = diff[2,18]
let lsb = mean((x - mean(x)) * (part - mean(part))) / mean((x - mean(x)) * (x - mean(x)))
let codes = diff[21,276]
let cm = (v(thp)[21,276] + v(thn)[21,276]) / 2
let other = v(thp_other)[0,276] - v(thn_other)[0,276]
let other_move = vecmax(abs(other - other[0])) / lsb

* LINEARITY AGAINST THE END POINTS
let step = (codes[255] - codes[0]) / 255
let steps = codes[1,255] - codes[0,254]
let dnl = steps / step - 1
let line = codes[0] + step * vector(256)
let inl = (codes - line) / step

* CAL SHIFT
* The shift farthest from half a step down is kept, with its sign.
let shift = vector(7)
let j = 0
while j lt 7
  let shift[j] = (diff[279 + 3 * j] - diff[278 + 3 * j]) / lsb
  let j = j + 1
end
let high = vecmax(shift)
let low = vecmin(shift)
let worst = low
if high + 0.5 gt -0.5 - low
  let worst = high
end

* STEP AT EACH SUPPLY AND TEMPERATURE
* Only slots 0 to 18 are run. The supply runs come first, at the corner's
* temperature. Each temperature run also keeps the reference's vbe at code 0,
* and its fall of about 150 mV from 0 to 85 C shows that the option took effect.
* At ss and ff one supply run is also a temperature run (1.71 V at 85 C, 1.89 V at 0 C), and
* its plot is used for both.
foreach level 1.71 1.89
  alter vsup $level
  alter vbench $level
  tran 100n 1.8u 0 12.5n
  linearize v(thp) v(thn) v(xiref.va)
  set plot_$level = $curplot
  let x = {$slots_plot}.x
  let part = v(thp)[2,18] - v(thn)[2,18]
  let lsb = mean((x - mean(x)) * (part - mean(part))) / mean((x - mean(x)) * (x - mean(x)))
  let vbe = v(xiref.va)[0]
end
alter vsup $rail
alter vbench $rail
foreach t 0 25 85
  let done = 0
  let temp_gap = abs($t - {$high_plot}.corner_temp)
  if temp_gap lt 0.5
    if abs($rail - 1.71) lt 1e-6
      set plot_$t = $plot_1.71
      let done = 1
    end
    if abs($rail - 1.89) lt 1e-6
      set plot_$t = $plot_1.89
      let done = 1
    end
  end
  if done eq 0
    option temp=$t
    tran 100n 1.8u 0 12.5n
    linearize v(thp) v(thn) v(xiref.va)
    set plot_$t = $curplot
    let x = {$slots_plot}.x
    let part = v(thp)[2,18] - v(thn)[2,18]
    let lsb = mean((x - mean(x)) * (part - mean(part))) / mean((x - mean(x)) * (x - mean(x)))
    let vbe = v(xiref.va)[0]
  end
end

* FIGURES
* The supply current is the DAC's own and a quarter of iref with the 20 uA on its ibias pin.
let lsb_mv = 1000 * {$slots_plot}.lsb
let lsb_0c_mv = 1000 * {$plot_0}.lsb
let lsb_25c_mv = 1000 * {$plot_25}.lsb
let lsb_85c_mv = 1000 * {$plot_85}.lsb
let lsb_temp_dev_pct = 100 * max(abs(lsb_0c_mv / lsb_25c_mv - 1), abs(lsb_85c_mv / lsb_25c_mv - 1))
let lsb_supply_dev_pct = 100 * max(abs({$plot_1.71}.lsb / {$slots_plot}.lsb - 1), abs({$plot_1.89}.lsb / {$slots_plot}.lsb - 1))
let vbe_fall_mv = 1000 * ({$plot_0}.vbe - {$plot_85}.vbe)
let cm_diff_mv = 1000 * {$cm_plot}.cm_diff
let cm_span_mv = 1000 * (vecmax({$slots_plot}.cm) - vecmin({$slots_plot}.cm))
let offset_mv = 1000 * {$slots_plot}.codes[128]
let fs_pos_mv = 1000 * {$slots_plot}.codes[255]
let fs_neg_mv = 1000 * {$slots_plot}.codes[0]
let reach_mv = min(fs_pos_mv, -fs_neg_mv)
let dnl_max_lsb = vecmax(abs({$slots_plot}.dnl))
let inl_max_lsb = vecmax(abs({$slots_plot}.inl))
let cal_shift_lsb = {$slots_plot}.worst
let other_dac_move_lsb = {$slots_plot}.other_move
let supply_ua = 1e6 * {$high_plot}.dac_supply
let iref_supply_ua = 1e6 * {$high_plot}.iref_supply
print lsb_mv lsb_0c_mv lsb_25c_mv lsb_85c_mv lsb_temp_dev_pct lsb_supply_dev_pct vbe_fall_mv
print cm_diff_mv cm_span_mv offset_mv fs_pos_mv fs_neg_mv reach_mv dnl_max_lsb inl_max_lsb cal_shift_lsb other_dac_move_lsb supply_ua iref_supply_ua
.endc
.end
