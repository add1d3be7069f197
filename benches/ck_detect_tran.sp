* Hutqal ck_detect transient: clock arrival, preset, parked clock and pulled cable

* SUPPLIES
vvdd vdd 0 {vdd}
vvdd_det vdd_det 0 {vdd}
vvdd_ckterm vdd_ckterm 0 {vdd}
vbench bench 0 {vdd}
vvss vss 0 0

* CLOCK SOURCE
* The clock steers 12.2 mA with 2.5 ns edges, about the swing that the 18 dB cable
* leaves at tt, so the pins see the weakest clock of the range.
vclock clock 0 pulse(-1 1 0 2.5n 2.5n 0.53n 6.0606n)
vrun run 0 pwl(0 0 0.2u 0 0.201u 1 2u 1 2.001u 0 3.5u 0 3.501u 1 5u 1 5.001u 0)
vpark park 0 pwl(0 0 2u 0 2.001u 1 3.5u 1 3.501u 0)
vpull pull 0 pwl(0 0 5u 0 5.001u 1)
bclock_p ckp 0 i = 10m + 6.1m*v(clock)*v(run) + 10m*v(park) - 10m*v(pull)
bclock_n ckn 0 i = 10m - 6.1m*v(clock)*v(run) - 10m*v(park) - 10m*v(pull)
rsource_p bench ckp 50
rsource_n bench ckn 50
cpad_p ckp 0 200f
cpad_n ckn 0 200f

* CLOCK LANE
vpreset preset 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
xterm ckp ckn vdd_ckterm term
xhold ckp ckn preset vbh ibias_bh vdd_det vss bottom_hold
xref ckp ckn vref ibias_ref vdd_det vss ref_gen
xamp vbh vref vctrl ibias_amp vdd_det vss vctrl_amp
xdetect ckp ckn ck_present ibias_ckd vdd_det vss ck_detect
xload vctrl vdd_det vss vctrl_load
cw_vctrl vctrl vss 150f
cw_ck_present ck_present vss 10f
xbias vss vss ibias_bh ibias_ref ibias_amp ibias_ckd vss vss vdd vss bias

.control
set num_threads=1
tran 0.1n 6.5u 0 0.2n
let half = v(vdd)[0]/2
meas tran before_v find v(ck_present) at=0.19u
meas tran rise_s trig v(run) val=0.5 rise=1 targ v(ck_present) val=$&half rise=1
meas tran preset_min_v min v(ck_present) from=0.3u to=2u
meas tran park_s trig v(park) val=0.5 rise=1 targ v(ck_present) val=$&half fall=1
meas tran return_s trig v(run) val=0.5 rise=2 targ v(ck_present) val=$&half rise=2
meas tran pull_s trig v(pull) val=0.5 rise=1 targ v(ck_present) val=$&half fall=2
meas tran end_v find v(ck_present) at=6.5u
let ck_present_rise_ns = rise_s*1e9
let ck_present_park_drop_ns = park_s*1e9
let ck_present_return_ns = return_s*1e9
let ck_present_pull_drop_ns = pull_s*1e9
print ck_present_rise_ns preset_min_v ck_present_park_drop_ns ck_present_return_ns ck_present_pull_drop_ns
.endc
.end
