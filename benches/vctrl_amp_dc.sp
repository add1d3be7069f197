* Hutqal vctrl_amp DC transfer over the cable span

* SUPPLIES
vvdd vdd 0 {vdd}
vvdd_det vdd_det 0 {vdd}
vvss vss 0 0

* REFERENCE AT ITS OWN LEVEL
* Both clock pins sit at the balanced common mode, so vref is the level that
* ref_gen gives at this corner and vbh is swept about it. The detector bench
* settles at vbh - vref of -39, -1 and +28 mV on the 4, 10 and 16 dB cables at tt.
vckp ckp 0 {vdd-0.25}
vckn ckn 0 {vdd-0.25}
xref ckp ckn vref ibias_ref vdd_det vss ref_gen
vdiff vbh vref 0

* AMPLIFIER AND LOAD
xamp vbh vref vctrl ibias_amp vdd_det vss vctrl_amp
xload vctrl vdd_det vss vctrl_load
xbias vss vss vss ibias_ref ibias_amp vss vss vss vdd vss bias

* Under the HSPICE mode every point of a DC sweep is solved from scratch. Started from the level
* of ref_gen's output stage, plain Newton converges at most points without gmin stepping.
.nodeset v(xref.ref_pin)={vdd-0.455}

.control
set num_threads=1
dc vdiff -0.2 0.2 0.002
let gain = deriv(v(vctrl))
meas dc vctrl_floor_v find v(vctrl) at=-0.2
meas dc vctrl_ceiling_v find v(vctrl) at=0.2
meas dc vctrl_4db_v find v(vctrl) at=-0.039
meas dc vctrl_10db_v find v(vctrl) at=-0.001
meas dc vctrl_16db_v find v(vctrl) at=0.028
meas dc gain_low find gain at=-0.02
meas dc gain_high find gain at=0.04
print vctrl_floor_v vctrl_ceiling_v vctrl_4db_v vctrl_10db_v vctrl_16db_v gain_low gain_high
.endc
.end
