.subckt clk_lane ckp ckn preset vctrl ck_present
+ ibias_bh ibias_ref ibias_amp ibias_ckd vdd_det vdd_ckterm vss

xterm ckp ckn vdd_ckterm term
xhold ckp ckn preset vbh ibias_bh vdd_det vss bottom_hold
xref ckp ckn vref ibias_ref vdd_det vss ref_gen
xamp vbh vref vctrl ibias_amp vdd_det vss vctrl_amp
xdetect ckp ckn ck_present ibias_ckd vdd_det vss ck_detect
xload vctrl vdd_det vss vctrl_load

* WIRE ESTIMATES
cw_vbh vbh vss 5f
cw_vref vref vss 5f
cw_ck_present ck_present vss 10f
.ends clk_lane
