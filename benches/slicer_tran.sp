Loop-unrolled one-tap DFE, even and odd dfe_slice with four thr_dac

.param ui=606.06p tck={2*ui} t0=1n
.param cursor=40m h1=60m pattern=1
.param half_sum={pattern*(cursor+h1)/2} half_diff={pattern*(cursor-h1)/2}
.param vdc=0 overdrive=0
.param code_a=19 code_b=-19 force=0 pick=1
.func bit(c, i) {floor(((c < 0) ? c + 256 : c) / 2**i) - 2 * floor(((c < 0) ? c + 256 : c) / 2**(i + 1))}

* SUPPLIES
vslice vdd_slice 0 {vdd}
vdac vdd_dac 0 {vdd}

* SAMPLING CLOCKS
vck0 ck0_s 0 pulse(0 {vdd} {t0+ui/2-25p} 50p 50p {ui-50p} {tck})
vck0b ck0b_s 0 pulse({vdd} 0 {t0+ui/2-25p} 50p 50p {ui-50p} {tck})
vck180 ck180_s 0 pulse(0 {vdd} {t0+3*ui/2-25p} 50p 50p {ui-50p} {tck})
vck180b ck180b_s 0 pulse({vdd} 0 {t0+3*ui/2-25p} 50p 50p {ui-50p} {tck})
rck0 ck0_s ck0 50
rck0b ck0b_s ck0b 50
rck180 ck180_s ck180 50
rck180b ck180b_s ck180b 50

* DATA
* PRBS7 with a 40 mV cursor and 60 mV of first post-cursor. A plain slicer misses every bit that
* follows a change. Bit n is centred on the rising edge of ck0 (n even) or ck180 (n odd).
vcm cm 0 {vdd-0.45}
vpatp pat_p cm pwl(
+ 0 {half_sum} 1556.06p {half_sum} 1656.06p {half_sum} 2162.12p {half_sum} 2262.12p {half_sum} 2768.18p {half_sum}
+ 2868.18p {half_sum} 3374.24p {half_sum} 3474.24p {half_sum} 3980.30p {half_sum} 4080.30p {half_sum} 4586.36p {half_sum}
+ 4686.36p {half_sum} 5192.42p {half_sum} 5292.42p {-half_diff} 5798.48p {-half_diff} 5898.48p {-half_sum} 6404.54p {-half_sum}
+ 6504.54p {-half_sum} 7010.60p {-half_sum} 7110.60p {-half_sum} 7616.66p {-half_sum} 7716.66p {-half_sum}
+ 8222.72p {-half_sum} 8322.72p {-half_sum} 8828.78p {-half_sum} 8928.78p {half_diff} 9434.84p {half_diff} 9534.84p {-half_diff}
+ 10040.90p {-half_diff} 10140.90p {-half_sum} 10646.96p {-half_sum} 10746.96p {-half_sum} 11253.02p {-half_sum}
+ 11353.02p {-half_sum} 11859.08p {-half_sum} 11959.08p {-half_sum} 12465.14p {-half_sum} 12565.14p {half_diff}
+ 13071.20p {half_diff} 13171.20p {half_sum} 13677.26p {half_sum} 13777.26p {-half_diff} 14283.32p {-half_diff}
+ 14383.32p {-half_sum} 14889.38p {-half_sum} 14989.38p {-half_sum} 15495.44p {-half_sum} 15595.44p {-half_sum}
+ 16101.50p {-half_sum} 16201.50p {half_diff} 16707.56p {half_diff} 16807.56p {-half_diff} 17313.62p {-half_diff}
+ 17413.62p {half_diff} 17919.68p {half_diff} 18019.68p {-half_diff} 18525.74p {-half_diff} 18625.74p {-half_sum}
+ 19131.80p {-half_sum} 19231.80p {-half_sum} 19737.86p {-half_sum} 19837.86p {half_diff} 20343.92p {half_diff}
+ 20443.92p {half_sum} 20949.98p {half_sum} 21049.98p {half_sum} 21556.04p {half_sum} 21656.04p {half_sum}
+ 22162.10p {half_sum} 22262.10p {-half_diff} 22768.16p {-half_diff} 22868.16p {-half_sum} 23374.22p {-half_sum}
+ 23474.22p {half_diff} 23980.28p {half_diff} 24080.28p {-half_diff} 24586.34p {-half_diff} 24686.34p {-half_sum}
+ 25192.40p {-half_sum} 25292.40p {-half_sum} 25798.46p {-half_sum} 25898.46p {half_diff} 26404.52p {half_diff}
+ 26504.52p {-half_diff} 27010.58p {-half_diff} 27110.58p {half_diff} 27616.64p {half_diff} 27716.64p {half_sum}
+ 28222.70p {half_sum} 28322.70p {-half_diff} 28828.76p {-half_diff} 28928.76p {-half_sum} 29434.82p {-half_sum}
+ 29534.82p {half_diff} 30040.88p {half_diff} 30140.88p {half_sum} 30646.94p {half_sum} 30746.94p {half_sum}
+ 31253.00p {half_sum} 31353.00p {-half_diff} 31859.06p {-half_diff} 31959.06p {half_diff} 32465.12p {half_diff}
+ 32565.12p {-half_diff} 33071.18p {-half_diff} 33171.18p {half_diff} 33677.24p {half_diff} 33777.24p {-half_diff}
+ 34283.30p {-half_diff} 34383.30p {-half_sum} 34889.36p {-half_sum} 34989.36p {half_diff} 35495.42p {half_diff}
+ 35595.42p {half_sum} 36101.48p {half_sum} 36201.48p {half_sum} 36707.54p {half_sum} 36807.54p {half_sum}
+ 37313.60p {half_sum} 37413.60p {half_sum} 37919.66p {half_sum} 38019.66p {-half_diff} 38525.72p {-half_diff}
+ 38625.72p {half_diff} 39131.78p {half_diff} 39231.78p {-half_diff} 39737.84p {-half_diff} )
vpatn pat_n cm pwl(
+ 0 {-half_sum} 1556.06p {-half_sum} 1656.06p {-half_sum} 2162.12p {-half_sum} 2262.12p {-half_sum} 2768.18p {-half_sum}
+ 2868.18p {-half_sum} 3374.24p {-half_sum} 3474.24p {-half_sum} 3980.30p {-half_sum} 4080.30p {-half_sum}
+ 4586.36p {-half_sum} 4686.36p {-half_sum} 5192.42p {-half_sum} 5292.42p {half_diff} 5798.48p {half_diff} 5898.48p {half_sum}
+ 6404.54p {half_sum} 6504.54p {half_sum} 7010.60p {half_sum} 7110.60p {half_sum} 7616.66p {half_sum} 7716.66p {half_sum}
+ 8222.72p {half_sum} 8322.72p {half_sum} 8828.78p {half_sum} 8928.78p {-half_diff} 9434.84p {-half_diff} 9534.84p {half_diff}
+ 10040.90p {half_diff} 10140.90p {half_sum} 10646.96p {half_sum} 10746.96p {half_sum} 11253.02p {half_sum}
+ 11353.02p {half_sum} 11859.08p {half_sum} 11959.08p {half_sum} 12465.14p {half_sum} 12565.14p {-half_diff}
+ 13071.20p {-half_diff} 13171.20p {-half_sum} 13677.26p {-half_sum} 13777.26p {half_diff} 14283.32p {half_diff}
+ 14383.32p {half_sum} 14889.38p {half_sum} 14989.38p {half_sum} 15495.44p {half_sum} 15595.44p {half_sum}
+ 16101.50p {half_sum} 16201.50p {-half_diff} 16707.56p {-half_diff} 16807.56p {half_diff} 17313.62p {half_diff}
+ 17413.62p {-half_diff} 17919.68p {-half_diff} 18019.68p {half_diff} 18525.74p {half_diff} 18625.74p {half_sum}
+ 19131.80p {half_sum} 19231.80p {half_sum} 19737.86p {half_sum} 19837.86p {-half_diff} 20343.92p {-half_diff}
+ 20443.92p {-half_sum} 20949.98p {-half_sum} 21049.98p {-half_sum} 21556.04p {-half_sum} 21656.04p {-half_sum}
+ 22162.10p {-half_sum} 22262.10p {half_diff} 22768.16p {half_diff} 22868.16p {half_sum} 23374.22p {half_sum}
+ 23474.22p {-half_diff} 23980.28p {-half_diff} 24080.28p {half_diff} 24586.34p {half_diff} 24686.34p {half_sum}
+ 25192.40p {half_sum} 25292.40p {half_sum} 25798.46p {half_sum} 25898.46p {-half_diff} 26404.52p {-half_diff}
+ 26504.52p {half_diff} 27010.58p {half_diff} 27110.58p {-half_diff} 27616.64p {-half_diff} 27716.64p {-half_sum}
+ 28222.70p {-half_sum} 28322.70p {half_diff} 28828.76p {half_diff} 28928.76p {half_sum} 29434.82p {half_sum}
+ 29534.82p {-half_diff} 30040.88p {-half_diff} 30140.88p {-half_sum} 30646.94p {-half_sum} 30746.94p {-half_sum}
+ 31253.00p {-half_sum} 31353.00p {half_diff} 31859.06p {half_diff} 31959.06p {-half_diff} 32465.12p {-half_diff}
+ 32565.12p {half_diff} 33071.18p {half_diff} 33171.18p {-half_diff} 33677.24p {-half_diff} 33777.24p {half_diff}
+ 34283.30p {half_diff} 34383.30p {half_sum} 34889.36p {half_sum} 34989.36p {-half_diff} 35495.42p {-half_diff}
+ 35595.42p {-half_sum} 36101.48p {-half_sum} 36201.48p {-half_sum} 36707.54p {-half_sum} 36807.54p {-half_sum}
+ 37313.60p {-half_sum} 37413.60p {-half_sum} 37919.66p {-half_sum} 38019.66p {half_diff} 38525.72p {half_diff}
+ 38625.72p {-half_diff} 39131.78p {-half_diff} 39231.78p {half_diff} 39737.84p {half_diff} )

* DC level and overdrive steps for the threshold searches and the delay runs. They change while ck0 is low.
vtstp src_p pat_p pulse({(vdc-overdrive)/2} {(vdc+overdrive)/2} {t0+1.5*ui+100p} 50p 50p {tck-50p} {2*tck})
vtstn src_n pat_n pulse({-(vdc-overdrive)/2} {-(vdc+overdrive)/2} {t0+1.5*ui+100p} 50p 50p {tck-50p} {2*tck})

* CTLE output impedance and wire
rsp src_p inp 400
rsn src_n inn 400
cwp inp 0 20f
cwn inn 0 20f

* THRESHOLD CODES
va7 ca7 0 {vdd*bit(code_a, 7)}
va6 ca6 0 {vdd*bit(code_a, 6)}
va5 ca5 0 {vdd*bit(code_a, 5)}
va4 ca4 0 {vdd*bit(code_a, 4)}
va3 ca3 0 {vdd*bit(code_a, 3)}
va2 ca2 0 {vdd*bit(code_a, 2)}
va1 ca1 0 {vdd*bit(code_a, 1)}
va0 ca0 0 {vdd*bit(code_a, 0)}
vb7 cb7 0 {vdd*bit(code_b, 7)}
vb6 cb6 0 {vdd*bit(code_b, 6)}
vb5 cb5 0 {vdd*bit(code_b, 5)}
vb4 cb4 0 {vdd*bit(code_b, 4)}
vb3 cb3 0 {vdd*bit(code_b, 3)}
vb2 cb2 0 {vdd*bit(code_b, 2)}
vb1 cb1 0 {vdd*bit(code_b, 1)}
vb0 cb0 0 {vdd*bit(code_b, 0)}

* THRESHOLD DACS
xbias 0 0 0 0 0 0 ibias_dac 0 vdd_dac 0 bias
xiref iref_ea iref_eb iref_oa iref_ob dac_vcm ibias_dac vdd_dac 0 iref
xdac_ea ca7 ca6 ca5 ca4 ca3 ca2 ca1 ca0 0 thp_ea thn_ea iref_ea dac_vcm vdd_dac 0 thr_dac
xdac_eb cb7 cb6 cb5 cb4 cb3 cb2 cb1 cb0 0 thp_eb thn_eb iref_eb dac_vcm vdd_dac 0 thr_dac
xdac_oa ca7 ca6 ca5 ca4 ca3 ca2 ca1 ca0 0 thp_oa thn_oa iref_oa dac_vcm vdd_dac 0 thr_dac
xdac_ob cb7 cb6 cb5 cb4 cb3 cb2 cb1 cb0 0 thp_ob thn_ob iref_ob dac_vcm vdd_dac 0 thr_dac
cw_dac_vcm dac_vcm 0 20f

* SLICE PAIR
vfen fen 0 {vdd*force}
vfval fval 0 {vdd*pick}
xeven inp inn thp_ea thn_ea thp_eb thn_eb ck0 ck0b dout_odd dout_even fen fval vdd_slice 0 dfe_slice
xodd inp inn thp_oa thn_oa thp_ob thn_ob ck180 ck180b dout_even dout_odd fen fval vdd_slice 0 dfe_slice

* Deserialiser input and wire
cde dout_even 0 5f
cdo dout_odd 0 5f

* Both outputs start low. Without this the operating point can leave dout near mid-rail.
.nodeset v(dout_even)=0 v(dout_odd)=0
.options noinit klu

* Plain Newton fails at every operating point of this bench, so each one starts at gmin stepping.
.options noopiter

.control
set noaskquit
set num_threads=1
setplot const
compose sent values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0
let ui = 606.06e-12
let t0 = 1e-9
let first = 8
let last = 63
let bits_compared = last - first + 1
let errors_dfe = 0
let errors_plain = 0
let slice_ua = 0
let dac_ua = 0
let offset_mv = 0
let thr_p40_mv = 0
let thr_m40_mv = 0
let slicer_5mv_ps = 0
let dout_5mv_ps = 0
let latch_5mv_ps = 0
let dout_200mv_ps = 0
let dout_min_ps = 0
let hold_margin_ps = 0
let kick_mv = 0
let kick_diff_mv = 0
let half = 0
let rail = 0
let level = 0
let lo = 0
let hi = 0
let mid = 0
let k = 0
let run = 0
let search = 0
let step = 0

* LOOP WITH H1 AND WITHOUT
* Run 0 applies +h1 and -h1 (19 codes, about 61 mV), run 1 sets every threshold to zero. Each bit is read
* 0.8 ns after the edge that sampled it, from a 10 ps grid. A 20 ps maximum step gives the
* same decisions at half the cost. Run 1 only counts errors and takes a 50 ps maximum step,
* which leaves every decision as it was.
set max_step = 20p
while run lt 2
  if run eq 1
    alterparam code_a = 0
    alterparam code_b = 0
    reset
    set max_step = 50p
  end
  tran 10p 40.5n 0 $max_step
  if run eq 0
    meas tran i_slice avg i(vslice) from=5n to=40n
    meas tran i_dac avg i(vdac) from=5n to=40n
    let slice_ua = -1e6 * i_slice / 2
    let dac_ua = -1e6 * i_dac / 4
    let rail = v(vdd_slice)[0]
  end
  linearize v(dout_even) v(dout_odd)
  let k = first
  while k le last
    let at = floor((t0 + (k + 0.5) * ui + 0.8e-9) / 10e-12 + 0.5)
    if k - 2 * floor(k / 2) eq 0
      let level = dout_even[at]
    else
      let level = dout_odd[at]
    end
    if (level gt rail / 2) ne sent[k]
      if run eq 0
        let errors_dfe = errors_dfe + 1
      else
        let errors_plain = errors_plain + 1
      end
    end
    let k = k + 1
  end
  destroy
  let run = run + 1
end

* THRESHOLD SEARCHES
* Bisection on a DC input with one slicer forced onto dout: code 0 and +40 on slicer a, -40 on slicer b.
* Each range is 60 mV wide about the nominal threshold of 0 or 40 steps of 3.2 mV, and ten steps
* resolve 0.06 mV of it. The 10 ps step stays, because 20 ps moves a
* threshold by up to 0.5 mV. Within a search only the DC level moves, so after the first step
* it is set on the two step sources with alter, which saves reloading the circuit. The level
* goes through the same six-digit text as alterparam, so the applied values do not change.
* With pattern 0 the idle time before the first clock edge judges nothing, so t0 drops to
* 200 ps here and in the delay runs. The decision still comes from the second ck0 edge.
alterparam pattern = 0
alterparam force = 1
alterparam t0 = 200p
while search lt 3
  if search eq 0
    alterparam pick = 1
    alterparam code_a = 0
    let lo = -0.03
    let hi = 0.03
  end
  if search eq 1
    alterparam code_a = 40
    let lo = 0.098
    let hi = 0.158
  end
  if search eq 2
    alterparam pick = 0
    alterparam code_b = -40
    let lo = -0.158
    let hi = -0.098
  end
  let k = 0
  while k lt 10
    let mid = (lo + hi) / 2
    if k eq 0
      alterparam vdc = $&mid
      reset
    else
      let dc_level = $&mid
      let pulse_p = @vtstp[pulse]
      let pulse_n = @vtstn[pulse]
      let pulse_p[0] = dc_level / 2
      let pulse_p[1] = dc_level / 2
      let pulse_n[0] = -dc_level / 2
      let pulse_n[1] = -dc_level / 2
      alter @vtstp[pulse] = pulse_p
      alter @vtstn[pulse] = pulse_n
    end
    tran 10p 2.6n
    meas tran dsample find v(dout_even) at=2.5n
    if dsample gt rail / 2
      let hi = mid
    else
      let lo = mid
    end
    destroy
    let k = k + 1
  end
  if search eq 0
    let offset_mv = 1000 * (lo + hi) / 2
  end
  if search eq 1
    let thr_p40_mv = 1000 * (lo + hi) / 2
  end
  if search eq 2
    let thr_m40_mv = 1000 * (lo + hi) / 2
  end
  let search = search + 1
end

* DELAYS FROM CK0
* Slicer a alone at code 0 with the overdrive alternating in sign. A decision counts when the
* mux NOR output (one_a or zero_a) crosses half the supply. The hold margin is the earliest dout
* change after ck0 rises, at the largest input, less the 120 ps that the deserialiser needs.
* A 5 ps step moves no delay by more than 0.4 ps against a 1 ps step.
alterparam vdc = 0
alterparam pick = 1
alterparam code_a = 0
alterparam code_b = 0
let half = rail / 2
while step lt 3
  if step eq 0
    alterparam overdrive = 5m
  end
  if step eq 1
    alterparam overdrive = 200m
  end
  if step eq 2
    alterparam overdrive = 400m
  end
  reset
  tran 5p 4.1n
  meas tran dec_one trig v(ck0) val=$&half rise=2 targ v(xeven.one_a) val=$&half rise=1 td=1.7n
  meas tran dec_zero trig v(ck0) val=$&half rise=3 targ v(xeven.zero_a) val=$&half rise=1 td=2.9n
  meas tran out_rise trig v(ck0) val=$&half rise=2 targ v(dout_even) val=$&half rise=1 td=1.7n
  meas tran out_fall trig v(ck0) val=$&half rise=3 targ v(dout_even) val=$&half fall=1 td=2.9n
  let slowest = (out_rise gt out_fall) * out_rise + (out_rise le out_fall) * out_fall
  if step eq 0
    let slicer_5mv_ps = 1e12 * ((dec_one gt dec_zero) * dec_one + (dec_one le dec_zero) * dec_zero)
    let dout_5mv_ps = 1e12 * slowest
    let latch_5mv_ps = dout_5mv_ps - slicer_5mv_ps
  end
  if step eq 1
    let kick = abs(v(inp) - v(src_p))
    meas tran kick_peak max kick from=1.65n to=2.1n
    let kick_mv = 1000 * kick_peak
    let kick_diff = abs(v(inp) - v(inn) - v(src_p) + v(src_n))
    meas tran kick_diff_peak max kick_diff from=1.65n to=2.1n
    let kick_diff_mv = 1000 * kick_diff_peak
    let dout_200mv_ps = 1e12 * slowest
  end
  if step eq 2
    let dout_min_ps = 1e12 * ((out_rise lt out_fall) * out_rise + (out_rise ge out_fall) * out_fall)
    let hold_margin_ps = dout_min_ps - 120
  end
  destroy
  let step = step + 1
end

setplot const
print bits_compared errors_dfe errors_plain slice_ua dac_ua
print offset_mv thr_p40_mv thr_m40_mv
print slicer_5mv_ps latch_5mv_ps dout_5mv_ps dout_200mv_ps dout_min_ps hold_margin_ps kick_mv kick_diff_mv
.endc
.end
