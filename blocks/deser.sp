.subckt deser_dff d ck q qb vdd vss

* INPUT STAGE
xp1 x_p d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp2 x ck x_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clocked devices at minimum width keep ck near 20 fF
xn1 x d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* PRECHARGE STAGE
xp3 y ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn2 y x y_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn3 y_n ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* OUTPUT STAGE
xp4 qb y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn4 qb y qb_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn5 qb_n ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* OUTPUT INVERTER
xp5 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn6 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends deser_dff

.subckt deser_reg d load_t load_b q vdd vss

* MASTER
xn1 master load_b d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp1 master load_t d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn2 master_b master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp2 master_b master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp3 master_fp master_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp4 master load_b master_fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn3 master load_t master_fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn4 master_fn master_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* SLAVE
xn5 slave load_t master_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp5 slave load_b master_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn6 q slave vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp6 q slave vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xp7 slave_fp q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp8 slave load_t slave_fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn7 slave load_b slave_fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn8 slave_fn q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends deser_reg

.subckt deser din ck word_ck q7 q6 q5 q4 q3 q2 q1 q0 vdd vss

* SHIFT REGISTER
xshift1 din ck shift1 shift1_b vdd vss deser_dff
xshift2 shift1 ck shift2 shift2_b vdd vss deser_dff
xshift3 shift2 ck shift3 shift3_b vdd vss deser_dff
xshift4 shift3 ck shift4 shift4_b vdd vss deser_dff
xshift5 shift4 ck shift5 shift5_b vdd vss deser_dff
xshift6 shift5 ck shift6 shift6_b vdd vss deser_dff
xshift7 shift6 ck shift7 shift7_b vdd vss deser_dff
xshift8 shift7 ck shift8 shift8_b vdd vss deser_dff

* LOAD ENABLE
* word_ck is sampled first on the falling edge of ck, then twice on the rising edge, and the
* register loads on the falling edge of ck after sync2 has seen word_ck low. word_ck leaves the
* divider just after a rising edge of ck0, so the ck0 instance samples it half a period later
* and the ck180 instance a whole period later. The odd word then loads one UI after the even
* word, after its own next shift, which puts the oldest bit in q0 of the even instance.
* On ck0 the divider delay plus the sync1 setup must stay under half a ck period.
xckn ck_n ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum size, it clocks sync1 alone
xpckn ck_n ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsync1 word_ck ck_n sync1 sync1_b vdd vss deser_dff
xsync2 sync1 ck sync2 sync2_b vdd vss deser_dff
xsync3 sync2 ck sync3 sync3_b vdd vss deser_dff
xpen1 load_en_b sync3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpen2 load_en_b sync2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnen1 load_en_b sync3 load_en_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnen2 load_en_n sync2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* LOAD CLOCK
xpld1 load_ck_p ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xpld2 load_ck load_en_b load_ck_p vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xnld1 load_ck ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnld2 load_ck load_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnldb load_b load_ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpldb load_b load_ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xnldt load_t load_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpldt load_t load_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94

* OUTPUT REGISTER
* q0 takes the oldest bit
xq0 shift8 load_t load_b q0 vdd vss deser_reg
xq1 shift7 load_t load_b q1 vdd vss deser_reg
xq2 shift6 load_t load_b q2 vdd vss deser_reg
xq3 shift5 load_t load_b q3 vdd vss deser_reg
xq4 shift4 load_t load_b q4 vdd vss deser_reg
xq5 shift3 load_t load_b q5 vdd vss deser_reg
xq6 shift2 load_t load_b q6 vdd vss deser_reg
xq7 shift1 load_t load_b q7 vdd vss deser_reg

.ends deser
