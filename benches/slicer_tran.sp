Loop-unrolled one-tap DFE, even and odd dfe_slice with four thr_dac
.include /tmp/hutqal_hdr/tt.spice
.include ../blocks/dfe_slice.sp
.include ../blocks/thr_dac.sp

.param ui=606.06p tck={2*ui} t0=1n
.param cur=40m h1=60m pat=1
.param hpp={pat*(cur+h1)/2} hpm={pat*(cur-h1)/2}
.param vdc=0 od=0
.param code_a=24 code_b=-24 force=0 pick=1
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
* PRBS7 bits with a 40 mV cursor and 60 mV of first post-cursor, edges at the middle of the
* ck0 and ck180 half-periods.
vcm cm 0 {vdd-0.45}
vpatp pat_p cm pwl(
+ 0 {hpp} 1556.06p {hpp} 1656.06p {hpp} 2162.12p {hpp} 2262.12p {hpp} 2768.18p {hpp}
+ 2868.18p {hpp} 3374.24p {hpp} 3474.24p {hpp} 3980.30p {hpp} 4080.30p {hpp} 4586.36p {hpp}
+ 4686.36p {hpp} 5192.42p {hpp} 5292.42p {-hpm} 5798.48p {-hpm} 5898.48p {-hpp} 6404.54p {-hpp}
+ 6504.54p {-hpp} 7010.60p {-hpp} 7110.60p {-hpp} 7616.66p {-hpp} 7716.66p {-hpp}
+ 8222.72p {-hpp} 8322.72p {-hpp} 8828.78p {-hpp} 8928.78p {hpm} 9434.84p {hpm} 9534.84p {-hpm}
+ 10040.90p {-hpm} 10140.90p {-hpp} 10646.96p {-hpp} 10746.96p {-hpp} 11253.02p {-hpp}
+ 11353.02p {-hpp} 11859.08p {-hpp} 11959.08p {-hpp} 12465.14p {-hpp} 12565.14p {hpm}
+ 13071.20p {hpm} 13171.20p {hpp} 13677.26p {hpp} 13777.26p {-hpm} 14283.32p {-hpm}
+ 14383.32p {-hpp} 14889.38p {-hpp} 14989.38p {-hpp} 15495.44p {-hpp} 15595.44p {-hpp}
+ 16101.50p {-hpp} 16201.50p {hpm} 16707.56p {hpm} 16807.56p {-hpm} 17313.62p {-hpm}
+ 17413.62p {hpm} 17919.68p {hpm} 18019.68p {-hpm} 18525.74p {-hpm} 18625.74p {-hpp}
+ 19131.80p {-hpp} 19231.80p {-hpp} 19737.86p {-hpp} 19837.86p {hpm} 20343.92p {hpm}
+ 20443.92p {hpp} 20949.98p {hpp} 21049.98p {hpp} 21556.04p {hpp} 21656.04p {hpp}
+ 22162.10p {hpp} 22262.10p {-hpm} 22768.16p {-hpm} 22868.16p {-hpp} 23374.22p {-hpp}
+ 23474.22p {hpm} 23980.28p {hpm} 24080.28p {-hpm} 24586.34p {-hpm} 24686.34p {-hpp}
+ 25192.40p {-hpp} 25292.40p {-hpp} 25798.46p {-hpp} 25898.46p {hpm} 26404.52p {hpm}
+ 26504.52p {-hpm} 27010.58p {-hpm} 27110.58p {hpm} 27616.64p {hpm} 27716.64p {hpp}
+ 28222.70p {hpp} 28322.70p {-hpm} 28828.76p {-hpm} 28928.76p {-hpp} 29434.82p {-hpp}
+ 29534.82p {hpm} 30040.88p {hpm} 30140.88p {hpp} 30646.94p {hpp} 30746.94p {hpp}
+ 31253.00p {hpp} 31353.00p {-hpm} 31859.06p {-hpm} 31959.06p {hpm} 32465.12p {hpm}
+ 32565.12p {-hpm} 33071.18p {-hpm} 33171.18p {hpm} 33677.24p {hpm} 33777.24p {-hpm}
+ 34283.30p {-hpm} 34383.30p {-hpp} 34889.36p {-hpp} 34989.36p {hpm} 35495.42p {hpm}
+ 35595.42p {hpp} 36101.48p {hpp} 36201.48p {hpp} 36707.54p {hpp} 36807.54p {hpp}
+ 37313.60p {hpp} 37413.60p {hpp} 37919.66p {hpp} 38019.66p {-hpm} 38525.72p {-hpm}
+ 38625.72p {hpm} 39131.78p {hpm} 39231.78p {-hpm} 39737.84p {-hpm} )
vpatn pat_n cm pwl(
+ 0 {-hpp} 1556.06p {-hpp} 1656.06p {-hpp} 2162.12p {-hpp} 2262.12p {-hpp} 2768.18p {-hpp}
+ 2868.18p {-hpp} 3374.24p {-hpp} 3474.24p {-hpp} 3980.30p {-hpp} 4080.30p {-hpp}
+ 4586.36p {-hpp} 4686.36p {-hpp} 5192.42p {-hpp} 5292.42p {hpm} 5798.48p {hpm} 5898.48p {hpp}
+ 6404.54p {hpp} 6504.54p {hpp} 7010.60p {hpp} 7110.60p {hpp} 7616.66p {hpp} 7716.66p {hpp}
+ 8222.72p {hpp} 8322.72p {hpp} 8828.78p {hpp} 8928.78p {-hpm} 9434.84p {-hpm} 9534.84p {hpm}
+ 10040.90p {hpm} 10140.90p {hpp} 10646.96p {hpp} 10746.96p {hpp} 11253.02p {hpp}
+ 11353.02p {hpp} 11859.08p {hpp} 11959.08p {hpp} 12465.14p {hpp} 12565.14p {-hpm}
+ 13071.20p {-hpm} 13171.20p {-hpp} 13677.26p {-hpp} 13777.26p {hpm} 14283.32p {hpm}
+ 14383.32p {hpp} 14889.38p {hpp} 14989.38p {hpp} 15495.44p {hpp} 15595.44p {hpp}
+ 16101.50p {hpp} 16201.50p {-hpm} 16707.56p {-hpm} 16807.56p {hpm} 17313.62p {hpm}
+ 17413.62p {-hpm} 17919.68p {-hpm} 18019.68p {hpm} 18525.74p {hpm} 18625.74p {hpp}
+ 19131.80p {hpp} 19231.80p {hpp} 19737.86p {hpp} 19837.86p {-hpm} 20343.92p {-hpm}
+ 20443.92p {-hpp} 20949.98p {-hpp} 21049.98p {-hpp} 21556.04p {-hpp} 21656.04p {-hpp}
+ 22162.10p {-hpp} 22262.10p {hpm} 22768.16p {hpm} 22868.16p {hpp} 23374.22p {hpp}
+ 23474.22p {-hpm} 23980.28p {-hpm} 24080.28p {hpm} 24586.34p {hpm} 24686.34p {hpp}
+ 25192.40p {hpp} 25292.40p {hpp} 25798.46p {hpp} 25898.46p {-hpm} 26404.52p {-hpm}
+ 26504.52p {hpm} 27010.58p {hpm} 27110.58p {-hpm} 27616.64p {-hpm} 27716.64p {-hpp}
+ 28222.70p {-hpp} 28322.70p {hpm} 28828.76p {hpm} 28928.76p {hpp} 29434.82p {hpp}
+ 29534.82p {-hpm} 30040.88p {-hpm} 30140.88p {-hpp} 30646.94p {-hpp} 30746.94p {-hpp}
+ 31253.00p {-hpp} 31353.00p {hpm} 31859.06p {hpm} 31959.06p {-hpm} 32465.12p {-hpm}
+ 32565.12p {hpm} 33071.18p {hpm} 33171.18p {-hpm} 33677.24p {-hpm} 33777.24p {hpm}
+ 34283.30p {hpm} 34383.30p {hpp} 34889.36p {hpp} 34989.36p {-hpm} 35495.42p {-hpm}
+ 35595.42p {-hpp} 36101.48p {-hpp} 36201.48p {-hpp} 36707.54p {-hpp} 36807.54p {-hpp}
+ 37313.60p {-hpp} 37413.60p {-hpp} 37919.66p {-hpp} 38019.66p {hpm} 38525.72p {hpm}
+ 38625.72p {-hpm} 39131.78p {-hpm} 39231.78p {hpm} 39737.84p {hpm} )

* DC level and overdrive steps for the threshold searches and the delay runs, which change while ck0 is low.
vtstp src_p pat_p pulse({(vdc-od)/2} {(vdc+od)/2} {t0+1.5*ui+100p} 50p 50p {tck-50p} {2*tck})
vtstn src_n pat_n pulse({-(vdc-od)/2} {-(vdc+od)/2} {t0+1.5*ui+100p} 50p 50p {tck-50p} {2*tck})

* The CTLE drives the slicer inputs from about 400 ohm.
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
ibea vdd_dac bias_ea 20u
ibeb vdd_dac bias_eb 20u
iboa vdd_dac bias_oa 20u
ibob vdd_dac bias_ob 20u
xdac_ea ca7 ca6 ca5 ca4 ca3 ca2 ca1 ca0 thp_ea thn_ea bias_ea vdd_dac 0 thr_dac
xdac_eb cb7 cb6 cb5 cb4 cb3 cb2 cb1 cb0 thp_eb thn_eb bias_eb vdd_dac 0 thr_dac
xdac_oa ca7 ca6 ca5 ca4 ca3 ca2 ca1 ca0 thp_oa thn_oa bias_oa vdd_dac 0 thr_dac
xdac_ob cb7 cb6 cb5 cb4 cb3 cb2 cb1 cb0 thp_ob thn_ob bias_ob vdd_dac 0 thr_dac

* SLICE PAIR
vfen fen 0 {vdd*force}
vfval fval 0 {vdd*pick}
xeven inp inn thp_ea thn_ea thp_eb thn_eb ck0 ck0b dout_odd dout_even fen fval vdd_slice 0 dfe_slice
xodd inp inn thp_oa thn_oa thp_ob thn_ob ck180 ck180b dout_even dout_odd fen fval vdd_slice 0 dfe_slice

* Deserialiser input and wire on each output
cde dout_even 0 5f
cdo dout_odd 0 5f

.options noinit

.control
set noaskquit
set num_threads=1
setplot const
compose sent values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0
let ui = 606.06e-12
let t0 = 1e-9
let first = 8
let last = 63
let errors_dfe = 0
let errors_plain = 0
let bits_compared = last - first + 1
let k = 0
let level = 0
let rail = 0
let lo = 0
let hi = 0
let mid = 0
let run = 0
let offset_mv = 0
let thr_p40_mv = 0
let thr_m40_mv = 0
let search = 0
let dsample = 0
let half = 0
let slice_ua = 0
let dac_ua = 0

* LOOP WITH H1 AND WITHOUT
while run lt 2
  if run eq 1
    alterparam code_a = 0
    alterparam code_b = 0
    reset
  end
  tran 10p 40.5n
  if run eq 0
    meas tran i_slice avg i(vslice) from=5n to=40n
    meas tran i_dac avg i(vdac) from=5n to=40n
    let slice_ua[0] = -1e6 * i_slice / 2
    let dac_ua[0] = -1e6 * i_dac / 4
    let rail[0] = v(vdd_slice)[0]
  end
  linearize v(dout_even) v(dout_odd)
  let k = first
  while k le last
    let at = floor((t0 + (k + 0.5) * ui + 0.8e-9) / 10e-12 + 0.5)
    if k - 2 * floor(k / 2) eq 0
      let level[0] = dout_even[at]
    else
      let level[0] = dout_odd[at]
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
  let run = run + 1
end

* THRESHOLD SEARCHES
* Bisection on a DC input with one slicer forced onto dout: code 0 and code +40 on slicer a,
* code -40 on slicer b.
alterparam pat = 0
alterparam force = 1
while search lt 3
  if search eq 0
    alterparam pick = 1
    alterparam code_a = 0
    let lo = -0.03
    let hi = 0.03
  end
  if search eq 1
    alterparam code_a = 40
    let lo = 0.07
    let hi = 0.13
  end
  if search eq 2
    alterparam pick = 0
    alterparam code_b = -40
    let lo = -0.13
    let hi = -0.07
  end
  let k = 0
  while k lt 12
    let mid = (lo + hi) / 2
    alterparam vdc = $&mid
    reset
    tran 10p 3.4n
    meas tran dsample find v(dout_even) at=3.3n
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

setplot const
print bits_compared errors_dfe errors_plain slice_ua dac_ua offset_mv thr_p40_mv thr_m40_mv
.endc
.end
