thr_dac steps about code 0 under mismatch

* SUPPLIES
vsup vdd 0 {vdd}
vdac vdd vdd_dac 0

* CODE BITS
* Each code is held for one slot and read at its end, codes -49 to +48 in turn. The first
* slot only lets the outputs settle from the DC point and is not read.
.param period = 40n
bslot slot 0 v = floor(time / period + 0.8)
bcode code 0 v = v(slot) - 49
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
xiref iref_dac0 iref_dac1 iref_dac2 iref_dac3 vcm ibias_dac vdd 0 iref

* DAC UNDER TEST
xdac c7 c6 c5 c4 c3 c2 c1 c0 0 thp thn iref_dac0 vcm vdd_dac 0 thr_dac

* OTHER REFERENCE OUTPUTS
* Each feeds a DAC's unit diode.
xdiode_iref1 iref_dac1 iref_dac1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 m=30 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_iref2 iref_dac2 iref_dac2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 m=30 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_iref3 iref_dac3 iref_dac3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 m=30 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OTHER BIAS OUTPUTS
xdiode_ctle1 ibias_ctle1 ibias_ctle1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_ctle2 ibias_ctle2 ibias_ctle2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_bh ibias_bh ibias_bh 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_ref ibias_ref ibias_ref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_amp ibias_amp ibias_amp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_ckd ibias_ckd ibias_ckd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_dcoc ibias_dcoc ibias_dcoc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set noaskquit
set num_threads=1
* A tighter tolerance than the default keeps the read-out within 0.01 LSB.
option reltol=1e-4

* CODES -49 TO +48
* The units' shared gate line settles slowly. A 5 ns step limit holds the DNL within 0.002 LSB
* and the INL within 0.03 LSB of a 1 ns run, where 10 ns moved the INL by 0.1 LSB.
tran 40n 3.92u 0 5n
linearize v(thp) v(thn)
let diff = v(thp) - v(thn)
let codes = diff[1,97]
let steps = codes[1,96] - codes[0,95]

* STEP AND ITS ERRORS
* The step is the end-point line's over -48 to +48.
let step = (codes[96] - codes[0]) / 96
let dnl = steps / step - 1
let dnl_max_lsb = vecmax(abs(dnl))
let line = codes[0] + step * vector(97)
let inl_max_lsb = vecmax(abs(codes - line)) / step
let step_zero_lsb = steps[47] / step
let step_min_lsb = vecmin(steps) / step
let step_mv = 1000 * step
let monotonic = step_min_lsb gt 0
print dnl_max_lsb inl_max_lsb step_zero_lsb step_min_lsb step_mv monotonic
.endc
.end
