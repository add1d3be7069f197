.subckt ck_detect ckp ckn ck_present ibias vdd vss

* BIAS
xnb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnd tap_bias ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3 $ 2 uA
xnpk peak ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 $ discharges the peak in tens of ns
xnrf floor ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* REFERENCE TAPS
* Idle, the peak sits one xrh drop below floor. While the clock is present xph
* shorts xrh1 and lifts the coupling bias, which halves the threshold.
xpd tap_ref tap_ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrh1 tap_ref tap_hys vss sky130_fd_pr__res_high_po w=0.35 l=6
xrh2 tap_hys tap_bias vss sky130_fd_pr__res_high_po w=0.35 l=6
xph tap_ref present_b tap_hys vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* AC COUPLING
* A parked clock or a pulled cable leaves no swing here, whatever the pin levels.
xcap ckp acp sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcan ckn acn sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xrap acp tap_bias vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 30 ns with the 0.29 pF
xran acn tap_bias vss sky130_fd_pr__res_high_po w=0.35 l=100

* PEAK DETECTOR
xnfp vdd acp peak vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnfn vdd acn peak vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnfr vdd tap_ref floor vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpk peak vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* COMPARATOR
xpt tail tap_ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1 c1 peak tail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 c2 floor tail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 c1 c1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 c2 c1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl present_b tap_ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3 present_b c2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT
xpo ck_present present_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xno ck_present present_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ck_detect
