Supply accounting check with resistive loads
vvdd vdd 0 1.8
vvdd_det vdd_det 0 1.8
vvdd_ckterm vdd_ckterm 0 1.8
vbench bench 0 1.8

* LOADS
rvdd vdd 0 180
rdet vdd_det 0 540
rckterm vdd_ckterm 0 90
rbench bench 0 60

.tran 10p 2n
.control
set wr_singlescale
set wr_vecnames
run
wrdata supply_currents.txt i(vvdd) i(vvdd_det) i(vvdd_ckterm) i(vbench)
.endc
.end
