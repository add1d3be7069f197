Hutqal clock buffer, word clock divider and both deserialisers at 825 MHz

.param tck=1.21212n t0=2n
.param tbuf=80p

* SUPPLIES
vbuf vdd_buf 0 {vdd}
vdig vdd_dig 0 {vdd}
vdd vdd 0 {vdd}

* SAMPLING CLOCKS
vck0 ck0_src 0 pulse(0 {vdd} {t0-25p} 50p 50p {tck/2-50p} {tck})
vck180 ck180_src 0 pulse(0 {vdd} {t0-25p+tck/2} 50p 50p {tck/2-50p} {tck})
rck0 ck0_src ck0_in 50
rck180 ck180_src ck180_in 50

vrst rst 0 pwl(0 {vdd} 7.4n {vdd} 7.5n 0)

* SLICER OUTPUTS
* PRBS7 split into even and odd bits. Each edge starts either 120 ps after the rising edge of
* its buffered clock or 40 ps before the falling edge, which are the ends of the window in
* which a dfe_slice output may move. tbuf is the measured clock buffer delay.
vdin_even din_even 0 pwl(
+ 0 0 4.2024n 0 4.2424n {vdd} 4.9685n {vdd} 5.0085n 0 7.3927n 0
+ 7.4327n {vdd} 8.6048n {vdd} 8.6448n 0 11.0291n 0 11.0691n {vdd} 13.4533n {vdd}
+ 13.4933n 0 14.6655n 0 14.7055n {vdd} 17.0897n {vdd} 17.1297n 0 18.7479n 0
+ 18.7879n {vdd} 19.5139n {vdd} 19.5539n 0 20.7261n 0 20.7661n {vdd} 23.1503n {vdd}
+ 23.1903n 0 24.8085n 0 24.8485n {vdd} 29.2109n {vdd} 29.2509n 0 30.8691n 0
+ 30.9091n {vdd} 32.8473n {vdd} 32.8873n 0 36.9297n 0 36.9697n {vdd} 38.9079n {vdd}
+ 38.9479n 0 40.5661n 0 40.6061n {vdd} 41.3321n {vdd} 41.3721n 0 43.7564n 0
+ 43.7964n {vdd} 44.9685n {vdd} 45.0085n 0 46.6267n 0 46.6667n {vdd} 49.8170n {vdd}
+ 49.8570n 0 51.0291n 0 51.0691n {vdd} 55.1115n {vdd} 55.1515n 0 57.0897n 0
+ 57.1297n {vdd} 59.5139n {vdd} 59.5539n 0 61.9382n 0 61.9782n {vdd} 63.1503n {vdd}
+ 63.1903n 0 64.8085n 0 64.8485n {vdd} 65.5745n {vdd} 65.6145n 0 67.2327n 0
+ 67.2727n {vdd} 67.9988n {vdd} 68.0388n 0 69.2109n 0 69.2509n {vdd} 77.6958n {vdd}
+ 77.7358n 0 85.4145n 0 85.4545n {vdd} 86.1806n {vdd} 86.2206n 0 92.2412n 0
+ 92.2812n {vdd} 95.1115n {vdd} 95.1515n 0 99.5139n 0 99.5539n {vdd} 101.1721n {vdd}
+ 101.2121n 0 101.9382n 0 101.9782n {vdd} 103.5964n {vdd} 103.6364n 0 107.2327n 0
+ 107.2727n {vdd} 111.6352n {vdd} 111.6752n 0 114.0594n 0 114.0994n {vdd} 115.7176n {vdd}
+ 115.7576n 0 119.3539n 0 119.3939n {vdd} 120.1200n {vdd} 120.1600n 0 121.7782n 0
+ 121.8182n {vdd} 123.7564n {vdd} 123.7964n 0 126.1806n 0 126.2206n {vdd} 129.8170n {vdd}
+ 129.8570n 0 131.4752n 0 131.5152n {vdd} 132.2412n {vdd} 132.2812n 0 133.8994n 0
+ 133.9394n {vdd} 134.6655n {vdd} 134.7055n 0 137.5358n 0 137.5758n {vdd} 143.5964n {vdd}
+ 143.6364n 0 144.3624n 0 144.4024n {vdd} 146.0206n {vdd} 146.0606n 0 150.4230n 0
+ 150.4630n {vdd} 154.0594n {vdd} 154.0994n 0
+ ) td={t0+tbuf}
vdin_odd din_odd 0 pwl(
+ 0 0 8.4448n 0 8.4848n {vdd} 9.2109n {vdd} 9.2509n 0 15.2715n 0
+ 15.3115n {vdd} 18.1418n {vdd} 18.1818n 0 22.5442n 0 22.5842n {vdd} 24.2024n {vdd}
+ 24.2424n 0 24.9685n 0 25.0085n {vdd} 26.6267n {vdd} 26.6667n 0 30.2630n 0
+ 30.3030n {vdd} 34.6655n {vdd} 34.7055n 0 37.0897n 0 37.1297n {vdd} 38.7479n {vdd}
+ 38.7879n 0 42.3842n 0 42.4242n {vdd} 43.1503n {vdd} 43.1903n 0 44.8085n 0
+ 44.8485n {vdd} 46.7867n {vdd} 46.8267n 0 49.2109n 0 49.2509n {vdd} 52.8473n {vdd}
+ 52.8873n 0 54.5055n 0 54.5455n {vdd} 55.2715n {vdd} 55.3115n 0 56.9297n 0
+ 56.9697n {vdd} 57.6958n {vdd} 57.7358n 0 60.5661n 0 60.6061n {vdd} 66.6267n {vdd}
+ 66.6667n 0 67.3927n 0 67.4327n {vdd} 69.0509n {vdd} 69.0909n 0 73.4533n 0
+ 73.4933n {vdd} 77.0897n {vdd} 77.1297n 0 81.1721n 0 81.2121n {vdd} 81.9382n {vdd}
+ 81.9782n 0 84.8085n 0 84.8485n {vdd} 85.5745n {vdd} 85.6145n 0 87.9988n 0
+ 88.0388n {vdd} 90.8691n {vdd} 90.9091n 0 91.6352n 0 91.6752n {vdd} 94.0594n {vdd}
+ 94.0994n 0 95.2715n 0 95.3115n {vdd} 96.9297n {vdd} 96.9697n 0 97.6958n 0
+ 97.7358n {vdd} 100.1200n {vdd} 100.1600n 0 101.3321n 0 101.3721n {vdd} 106.1806n {vdd}
+ 106.2206n 0 107.3927n 0 107.4327n {vdd} 109.8170n {vdd} 109.8570n 0 113.4533n 0
+ 113.4933n {vdd} 115.8776n {vdd} 115.9176n 0 117.5358n 0 117.5758n {vdd} 118.3018n {vdd}
+ 118.3418n 0 121.1721n 0 121.2121n {vdd} 121.9382n {vdd} 121.9782n 0 123.5964n 0
+ 123.6364n {vdd} 127.2327n {vdd} 127.2727n 0 127.9988n 0 128.0388n {vdd} 131.6352n {vdd}
+ 131.6752n 0 134.0594n 0 134.0994n {vdd} 136.4836n {vdd} 136.5236n 0 139.3539n 0
+ 139.3939n {vdd} 140.1200n {vdd} 140.1600n 0 141.7782n 0 141.8182n {vdd} 142.5442n {vdd}
+ 142.5842n 0 143.7564n 0 143.7964n {vdd} 145.4145n {vdd} 145.4545n 0 146.1806n 0
+ 146.2206n {vdd} 154.6655n {vdd} 154.7055n 0
+ ) td={t0+tbuf}

* BLOCKS
xbuf ck0_in ck180_in ck0 ck0b ck180 ck180b vdd_buf 0 clk_buf
xdiv ck0 rst word_ck vdd_dig 0 clk_div
xeven din_even ck0 word_ck qe7 qe6 qe5 qe4 qe3 qe2 qe1 qe0 vdd_dig 0 deser
xodd din_odd ck180 word_ck qo7 qo6 qo5 qo4 qo3 qo2 qo1 qo0 vdd_dig 0 deser

* SLICER CLOCK LOADS
* Gate loads of about 30 fF each, two on ck and one on ckb of every phase.
.subckt slicer_ck_load g vdd vss
xn vss g vss vss sky130_fd_pr__nfet_01v8 w=13 l=0.15 nf=4 ad=3.77 as=3.77 pd=28.32 ps=28.32
xp vdd g vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=0.15 nf=4 ad=3.77 as=3.77 pd=28.32 ps=28.32
.ends slicer_ck_load
xload0a ck0 vdd 0 slicer_ck_load
xload0b ck0 vdd 0 slicer_ck_load
xload0c ck0b vdd 0 slicer_ck_load
xload180a ck180 vdd 0 slicer_ck_load
xload180b ck180 vdd 0 slicer_ck_load
xload180c ck180b vdd 0 slicer_ck_load

* WIRE AND LOGIC LOADS
cw_ck0 ck0 0 15f
cw_ck0b ck0b 0 10f
cw_ck180 ck180 0 15f
cw_ck180b ck180b 0 10f
cw_word_ck word_ck 0 20f
.subckt word_load a0 a1 a2 a3 a4 a5 a6 a7
c0 a0 0 5f
c1 a1 0 5f
c2 a2 0 5f
c3 a3 0 5f
c4 a4 0 5f
c5 a5 0 5f
c6 a6 0 5f
c7 a7 0 5f
.ends word_load
xword_even qe0 qe1 qe2 qe3 qe4 qe5 qe6 qe7 word_load
xword_odd qo0 qo1 qo2 qo3 qo4 qo5 qo6 qo7 word_load

.options klu

* SAVED NODES
* Only what the measures read, which keeps the control loops over the transient fast.
.save v(ck0_in) v(ck0) v(ck0b) v(ck180) v(ck180b) v(vdd) v(word_ck) i(vbuf) i(vdig)
.save v(qe0) v(qe1) v(qe2) v(qe3) v(qe4) v(qe5) v(qe6) v(qe7)
.save v(qo0) v(qo1) v(qo2) v(qo3) v(qo4) v(qo5) v(qo6) v(qo7)
.save v(xeven.load_t) v(xeven.ck_n) v(xeven.xsync1.x) v(xodd.load_t) v(xodd.ck_n) v(xodd.xsync1.x)

.control
set num_threads=1

* LINE BITS
* PRBS7 from all ones, the same line bits as the PWL sources. The loop runs before the first
* transient, because over a transient plot it takes about 13 s.
let line = vector(256)
let state = vector(7)*0 + 1
let k = 0
while k < 256
  let bit = state[6] + state[5] - 2*state[6]*state[5]
  let line[k] = bit
  let m = 6
  while m > 0
    let state[m] = state[m-1]
    let m = m - 1
  end
  let state[0] = bit
  let k = k + 1
end

* CLOCK BUFFER
* The last edge measured is the fourth rise of ck180b, before 7 ns. A 10 ps step moves the
* edge figures by less than 1.5 ps and the buffer delay by less than 0.5 ps.
tran 5p 7.2n 0 10p
let vs = v(vdd)[0]
let v10 = 0.1*vs
let v50 = 0.5*vs
let v90 = 0.9*vs
meas tran ck_delay trig v(ck0_in) val=$&v50 rise=4 targ v(ck0) val=$&v50 rise=4
let ck_delay_ps = ck_delay*1e12
let ck_edge_ps = 0
foreach node ck0 ck0b ck180 ck180b
  meas tran rise_time trig v($node) val=$&v10 rise=4 targ v($node) val=$&v90 rise=4
  meas tran fall_time trig v($node) val=$&v90 fall=4 targ v($node) val=$&v10 fall=4
  if rise_time*1e12 > ck_edge_ps
    let ck_edge_ps = rise_time*1e12
  end
  if fall_time*1e12 > ck_edge_ps
    let ck_edge_ps = fall_time*1e12
  end
end
let ck_skew_ps = 0
meas tran up when v(ck0)=$&v50 rise=4
meas tran down when v(ck0b)=$&v50 fall=4
let ck_skew_ps = abs(down - up)*1e12
meas tran down when v(ck0)=$&v50 fall=4
meas tran up when v(ck0b)=$&v50 rise=4
if abs(up - down)*1e12 > ck_skew_ps
  let ck_skew_ps = abs(up - down)*1e12
end
meas tran up when v(ck180)=$&v50 rise=4
meas tran down when v(ck180b)=$&v50 fall=4
if abs(down - up)*1e12 > ck_skew_ps
  let ck_skew_ps = abs(down - up)*1e12
end
meas tran down when v(ck180)=$&v50 fall=4
meas tran up when v(ck180b)=$&v50 rise=4
if abs(up - down)*1e12 > ck_skew_ps
  let ck_skew_ps = abs(up - down)*1e12
end
print ck_delay_ps ck_edge_ps ck_skew_ps
alterparam tbuf=$&ck_delay
reset

* WORDS
* The last check is 2 ns after the twelfth rise of word_ck, near 121 ns. The 20 ps step stays,
* because 25 ps already moves the sync margin by 2 ps at ff.
tran 20p 122n
let vs = v(vdd)[0]
let v50 = 0.5*vs
meas tran t0 when v(ck0_in)=$&v50 rise=1
meas tran t1 when v(ck0_in)=$&v50 rise=2
let tck = t1 - t0
let word_errors = 0
let words = 0
let q_before_ns = 100
let q_after_ns = 100
let sync_margin_ps = 1e6
let load_after_shift_ps = 1e6
let load_before_shift_ps = 1e6
* At the rising edge of word_ck launched by ck0 edge n, q_i of the even deserialiser must
* hold line bit 2(n-11+i) and q_i of the odd one line bit 2(n-11+i)+1, from 2 ns before
* the edge to 2 ns after it.
let points = length(time)
let j = 3
while j <= 12
  let tw = -1
  meas tran tw when v(word_ck)=$&v50 rise=$&j
  let bad = 0
  if tw < 0
    let bad = 1
    let tw = t0
  end
  let n = floor((tw - t0)/tck)
  foreach dt -2e-9 0 2e-9
    let at = points - mean(time >= tw + ($dt))*points
    foreach i 0 1 2 3 4 5 6 7
      if abs(v(qe$i)[at] - line[2*(n-11+$i)]*vs) > 0.1*vs
        let bad = 1
      end
      if abs(v(qo$i)[at] - line[2*(n-11+$i)+1]*vs) > 0.1*vs
        let bad = 1
      end
    end
  end

  * LOAD AND SYNC TIMING
  * The load is the rising edge of load_t, between two shifts on the rising edges of its own
  * clock. sync1 samples the fall of word_ck one ck period before the load, and its margin
  * runs from its input stage node x crossing half the supply to its clock's rising edge.
  let since = tw - 8*tck
  let first = 1
  let last = 0
  let side = 0
  foreach deser xeven xodd
    set ckname = ck0
    if side > 0
      set ckname = ck180
    end
    let load_at = -1
    let shift_before = -1
    let shift_after = -1
    let sample = -1
    let settled = -1
    meas tran load_at when v({$deser}.load_t)=$&v50 rise=1 td=$&since
    let window = load_at - tck
    meas tran shift_before when v({$ckname})=$&v50 rise=1 td=$&window
    meas tran shift_after when v({$ckname})=$&v50 rise=1 td=$&load_at
    let window = load_at - 1.5*tck
    meas tran sample when v({$deser}.ck_n)=$&v50 rise=1 td=$&window
    let window = sample - tck
    meas tran settled when v({$deser}.xsync1.x)=$&v50 cross=1 td=$&window
    if load_at < since
      let bad = 1
    end
    if shift_before < 0 | shift_after < 0 | sample < 0 | settled < 0
      let bad = 1
    end
    if (load_at - shift_before)*1e12 < load_after_shift_ps
      let load_after_shift_ps = (load_at - shift_before)*1e12
    end
    if (shift_after - load_at)*1e12 < load_before_shift_ps
      let load_before_shift_ps = (shift_after - load_at)*1e12
    end
    if (sample - settled)*1e12 < sync_margin_ps
      let sync_margin_ps = (sample - settled)*1e12
    end
    if load_at < first
      let first = load_at
    end
    if load_at > last
      let last = load_at
    end
    let side = side + 1
  end
  let word_errors = word_errors + bad
  let words = words + 1
  if (tw - last)*1e9 < q_before_ns
    let q_before_ns = (tw - last)*1e9
  end
  if (first + 8*tck - tw)*1e9 < q_after_ns
    let q_after_ns = (first + 8*tck - tw)*1e9
  end
  let j = j + 1
end
print word_errors words q_before_ns q_after_ns
print sync_margin_ps load_after_shift_ps load_before_shift_ps

meas tran word_start when v(word_ck)=$&v50 rise=3
let launch = word_start - tck
meas tran launch_edge when v(ck0)=$&v50 rise=1 td=$&launch
let word_ck_delay_ps = (word_start - launch_edge)*1e12
meas tran word_stop when v(word_ck)=$&v50 rise=12
meas tran i_buf avg i(vbuf) from=$&word_start to=$&word_stop
meas tran i_dig avg i(vdig) from=$&word_start to=$&word_stop
let buf_power_mw = -i_buf*vs*1e3
let deser_power_mw = -i_dig*vs*1e3
print word_ck_delay_ps buf_power_mw deser_power_mw
.endc
.end
