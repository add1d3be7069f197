.subckt hutqal_rx rxp rxn ckp ckn ck0_in ck180_in vctrl ck_present preset cal rst
+ force_en1 force_en0 force_val1 force_val0
+ code_ep7 code_ep6 code_ep5 code_ep4 code_ep3 code_ep2 code_ep1 code_ep0 code_en7 code_en6 code_en5 code_en4 code_en3 code_en2 code_en1 code_en0 code_op7 code_op6 code_op5 code_op4 code_op3 code_op2 code_op1 code_op0 code_on7 code_on6 code_on5 code_on4 code_on3 code_on2 code_on1 code_on0
+ word15 word14 word13 word12 word11 word10 word9 word8 word7 word6 word5 word4 word3 word2 word1 word0 word_clk vdd vdd_det vdd_ckterm vss

xdata rxp rxn vctrl cal ck0_in ck180_in rst force_en1 force_en0 force_val1 force_val0
+ code_ep7 code_ep6 code_ep5 code_ep4 code_ep3 code_ep2 code_ep1 code_ep0 code_en7 code_en6 code_en5 code_en4 code_en3 code_en2 code_en1 code_en0 code_op7 code_op6 code_op5 code_op4 code_op3 code_op2 code_op1 code_op0 code_on7 code_on6 code_on5 code_on4 code_on3 code_on2 code_on1 code_on0
+ word15 word14 word13 word12 word11 word10 word9 word8 word7 word6 word5 word4 word3 word2 word1 word0 word_clk
+ ibias_ctle1 ibias_ctle2 dac_vcm ibias_dcoc iref_dac0 iref_dac1 iref_dac2 iref_dac3 vdd vss rx_data_lane
xclock ckp ckn preset vctrl ck_present ibias_bh ibias_ref ibias_amp ibias_ckd vdd_det vdd_ckterm vss clk_lane
xbias ibias_ctle1 ibias_ctle2 ibias_bh ibias_ref ibias_amp ibias_ckd
+ ibias_dac ibias_dcoc vdd vss bias
xiref iref_dac0 iref_dac1 iref_dac2 iref_dac3 dac_vcm ibias_dac vdd vss iref

* WIRE ESTIMATES
cw_vctrl vctrl vss 150f $ shared with the other two data lanes, about 400 um
cw_ibias_ctle1 ibias_ctle1 vss 20f
cw_ibias_ctle2 ibias_ctle2 vss 20f
cw_ibias_bh ibias_bh vss 30f
cw_ibias_ref ibias_ref vss 30f
cw_ibias_amp ibias_amp vss 30f
cw_ibias_ckd ibias_ckd vss 30f
cw_ibias_dac ibias_dac vss 20f
cw_ibias_dcoc ibias_dcoc vss 20f
cw_iref_dac0 iref_dac0 vss 20f
cw_iref_dac1 iref_dac1 vss 20f
cw_iref_dac2 iref_dac2 vss 20f
cw_iref_dac3 iref_dac3 vss 20f
.ends hutqal_rx
