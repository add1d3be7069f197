* CTLE two-stage peaking at 825 MHz against Vctrl

* SUPPLIES AND CONTROLS
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vvctrl vctrl 0 0.4 ac 0
vcal cal 0 0

* BENCH SOURCE
rback_p vbench rxp 50
rback_n vbench rxn 50
isource_p rxp 0 10m
isource_n rxn 0 10m
isteer rxp rxn 0 ac 1m
cpad_p rxp 0 200f
cpad_n rxn 0 200f

* RECEIVER
xbias ibias_ctle1 ibias_ctle2 ibias_bh ibias_ref ibias_amp ibias_ckd
+ ibias_dac0 ibias_dac1 ibias_dac2 ibias_dac3 vdd 0 bias
xterm rxp rxn vdd term
xstage1 rxp rxn stage1_p stage1_n vctrl cal ibias_ctle1 vdd 0 ctle_stage
xstage2 stage1_p stage1_n ctle_p ctle_n vctrl 0 ibias_ctle2 vdd 0 ctle_stage
cw_stage1_p stage1_p 0 10f
cw_stage1_n stage1_n 0 10f
cload_p ctle_p 0 60f
cload_n ctle_n 0 60f

.control
set num_threads=1
echo "vctrl_v  dc_gain_db  gain_825_db  peaking_db  out_cm_v  vctrl_cap_ff"
let steps = vector(10) * 0.1 + 0.4
let index = 0
while index < length(steps)
  let level = steps[index]
  alter vvctrl dc = $&level

  * peaking from the pins to the stage 2 output
  alter @isteer[acmag] = 1m
  alter @vvctrl[acmag] = 0
  ac dec 20 1e5 1e10
  let response = db((v(ctle_p) - v(ctle_n)) / (v(rxp) - v(rxn)))
  meas ac gain_dc find response at=1e5
  meas ac gain_825 find response at=825e6
  set gain_dc = "$&gain_dc"
  set gain_825 = "$&gain_825"
  let peak = gain_825 - gain_dc
  set peak = "$&peak"

  * vctrl load of one stage at 1 MHz
  alter @isteer[acmag] = 0
  alter @vvctrl[acmag] = 1
  ac lin 1 1e6 1e6
  let cap = -imag(i(vvctrl)) / (2 * pi * 1e6) / 2 * 1e15
  set cap = "$&cap"

  op
  let cm = (v(ctle_p) + v(ctle_n)) / 2
  echo "$&level  $gain_dc  $gain_825  $peak  $&cm  $cap"
  if index = 0
    echo "peaking_min_db = $peak"
  end
  if index = length(steps) - 1
    echo "peaking_max_db = $peak"
    echo "vctrl_cap_ff = $cap"
  end
  let index = index + 1
end
.endc
.end
