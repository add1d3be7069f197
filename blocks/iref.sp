.subckt iref iref_dac0 iref_dac1 iref_dac2 iref_dac3 vcm ibias vdd vss

* CURRENT-MODE BANDGAP
* Each branch carries vbe/R1 + dvbe/R0, so the branch current times a
* res_high_po of the same type is flat to first order in temperature.
xpa va vpg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 m=2 mult=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ 10 uA, wide so vpg leaves the pair its headroom
xpb vb vpg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 m=2 mult=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xq1 vss vss va sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8 vss vss ve8 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=8 mult=8
xr0 vb ve8 vss sky130_fd_pr__res_high_po w=0.69 l=25.6 $ R0, dvbe of 54 mV at 4.3 uA
xr1a va vss vss sky130_fd_pr__res_high_po w=0.69 l=264 $ R1 = 9.9 R0 cancels the vbe slope
xr1b vb vss vss sky130_fd_pr__res_high_po w=0.69 l=264

* ERROR AMPLIFIER
* The pair sits one vbe above ground, so it is low-threshold. vpg is its own
* output and rises with vb, which lowers the branch current. The B side has the
* larger incremental resistance, so this sign gives negative feedback overall.
xpn ntb vpg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xntb ntb ntb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt tail ntb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA, short, since the tail keeps only about 0.12 V at 85 C
xia vpg va tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ its offset adds straight to dvbe
xib nd vb tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xla vpg nd vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ same density as the mirrors, so vpg sits at nd
xlb nd nd vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xcc vpg vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ dominant pole of the loop

* START-UP
* With no current va sits at ground and the weak pull-up holds vstart high,
* so xmst pulls vpg down. Once va is up, xmns holds vstart near ground.
xmps vstart vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmns vstart va vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmst vpg vstart vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT MIRRORS
xo0 iref_dac0 vpg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 m=3 mult=3 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ 15 uA
xo1 iref_dac1 vpg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 m=3 mult=3 ad=4.64 as=4.64 pd=33.16 ps=33.16
xo2 iref_dac2 vpg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 m=3 mult=3 ad=4.64 as=4.64 pd=33.16 ps=33.16
xo3 iref_dac3 vpg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 m=3 mult=3 ad=4.64 as=4.64 pd=33.16 ps=33.16

* DAC COMMON-MODE REPLICAS
* vrep copies stage 2's output level, RD times its load current, with 10 uA in
* about 88 RD. vx copies a DAC's output level at code 0 with a quarter of one
* side's units and sinks, in four R_L and eight R_C, as R_C carries both sides.
xmb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same density as the CTLE's mirrors
xnrep vrep ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 uA
xrrep vdd vrep vss sky130_fd_pr__res_high_po w=1 l=130 $ 88 RD, as stage 2 carries about 44 copies of ibias a side
xou unit vpg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ 5 uA
xmu unit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 m=10 mult=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA a unit, as in the DACs
xrx vdd vx vss sky130_fd_pr__res_high_po w=0.69 l=49.3 $ 4 R_L and 8 R_C in one piece
xmsr vx unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 m=32 mult=32 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DAC COMMON-MODE LOOP
* The amplifier sets vcm so that vx meets vrep. The DACs' sinks are open-loop
* copies of xcmd, and code changes and slicer kickback stay out of the loop.
xot ota_tail ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 uA
xcx ocm vx ota_tail vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low gm, for phase margin and drain headroom
xcr nr vrep ota_tail vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlr nr nr vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xlx ocm nr vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xccm ocm vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=3 mult=3 $ dominant pole, three units as vcm carries the sinks of four DACs
xmp vcm ocm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xcmd vcm vcm vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the DACs' sinks mirror it, keep w and l
xcmr vx vcm vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends iref
