thr_dac DC transfer over all codes

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
ibias vdd ibias 20u

* CODE BITS
vb7 c7 0 0
vb6 c6 0 0
vb5 c5 0 0
vb4 c4 0 0
vb3 c3 0 0
vb2 c2 0 0
vb1 c1 0 0
vb0 c0 0 0

xdac c7 c6 c5 c4 c3 c2 c1 c0 thp thn ibias vdd 0 thr_dac

.control
set noaskquit
set num_threads=1
setplot const
let rail = 0
op
let rail[0] = v(vdd)
destroy
let diff = vector(256)
let cm = vector(256)
let idd = vector(256)
let k = 0

* EVERY CODE
while k lt 256
  let code = k - 128
  let u = code + 256 * (code lt 0)
  let b7 = rail * (floor(u / 128) - 2 * floor(u / 256))
  let b6 = rail * (floor(u / 64) - 2 * floor(u / 128))
  let b5 = rail * (floor(u / 32) - 2 * floor(u / 64))
  let b4 = rail * (floor(u / 16) - 2 * floor(u / 32))
  let b3 = rail * (floor(u / 8) - 2 * floor(u / 16))
  let b2 = rail * (floor(u / 4) - 2 * floor(u / 8))
  let b1 = rail * (floor(u / 2) - 2 * floor(u / 4))
  let b0 = rail * (u - 2 * floor(u / 2))
  alter vb7 $&b7
  alter vb6 $&b6
  alter vb5 $&b5
  alter vb4 $&b4
  alter vb3 $&b3
  alter vb2 $&b2
  alter vb1 $&b1
  alter vb0 $&b0
  op
  let diff[k] = v(thp) - v(thn)
  let cm[k] = (v(thp) + v(thn)) / 2
  let idd[k] = -i(vsup)
  destroy
  let k = k + 1
end

* LSB OVER CODES -64 TO +64
let codes = vector(129) - 64
let part = diff[64,192]
let cbar = mean(codes)
let dbar = mean(part)
let lsb = mean((codes - cbar) * (part - dbar)) / mean((codes - cbar) * (codes - cbar))

* LINEARITY AGAINST THE END POINTS
let step = (diff[255] - diff[0]) / 255
let steps = diff[1,255] - diff[0,254]
let dnl = steps / step - 1
let line = diff[0] + step * vector(256)
let inl = (diff - line) / step

* FIGURES
* The supply current counts the 20 uA of ibias, which the bias block takes from vdd.
let lsb_mv = 1000 * lsb
let cm_v = cm[128]
let cm_span_mv = 1000 * (vecmax(cm) - vecmin(cm))
let offset_mv = 1000 * diff[128]
let fs_pos_mv = 1000 * diff[255]
let fs_neg_mv = 1000 * diff[0]
let dnl_max_lsb = vecmax(abs(dnl))
let inl_max_lsb = vecmax(abs(inl))
let supply_ua = 1e6 * mean(idd)
print lsb_mv cm_v cm_span_mv offset_mv fs_pos_mv fs_neg_mv dnl_max_lsb inl_max_lsb supply_ua
.endc
.end
