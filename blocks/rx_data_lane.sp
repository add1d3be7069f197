.subckt rx_data_lane rxp rxn vctrl cal ck0_in ck180_in rst
+ force_en1 force_en0 force_val1 force_val0
+ code_ep7 code_ep6 code_ep5 code_ep4 code_ep3 code_ep2 code_ep1 code_ep0 code_en7 code_en6 code_en5 code_en4 code_en3 code_en2 code_en1 code_en0 code_op7 code_op6 code_op5 code_op4 code_op3 code_op2 code_op1 code_op0 code_on7 code_on6 code_on5 code_on4 code_on3 code_on2 code_on1 code_on0
+ word15 word14 word13 word12 word11 word10 word9 word8 word7 word6 word5 word4 word3 word2 word1 word0 word_clk
+ ibias_ctle1 ibias_ctle2 dac_vcm ibias_dcoc iref_dac0 iref_dac1 iref_dac2 iref_dac3 vdd vss

* INPUT AND CTLE
xterm rxp rxn vdd term
xctle1 rxp rxn stage1_p stage1_n vctrl cal ibias_ctle1 vdd vss ctle_stage
xctle2 stage1_p stage1_n ctle_p ctle_n vctrl vss ibias_ctle2 vdd vss ctle_stage
xdcoc ctle_p ctle_n stage1_p stage1_n ibias_dcoc vdd vss dcoc

* THRESHOLD DACS
xdac_ep code_ep7 code_ep6 code_ep5 code_ep4 code_ep3 code_ep2 code_ep1 code_ep0 cal thp_ea thn_ea iref_dac0 dac_vcm vdd vss thr_dac
xdac_en code_en7 code_en6 code_en5 code_en4 code_en3 code_en2 code_en1 code_en0 cal thp_eb thn_eb iref_dac1 dac_vcm vdd vss thr_dac
xdac_op code_op7 code_op6 code_op5 code_op4 code_op3 code_op2 code_op1 code_op0 cal thp_oa thn_oa iref_dac2 dac_vcm vdd vss thr_dac
xdac_on code_on7 code_on6 code_on5 code_on4 code_on3 code_on2 code_on1 code_on0 cal thp_ob thn_ob iref_dac3 dac_vcm vdd vss thr_dac

* SLICERS
xslice_even ctle_p ctle_n thp_ea thn_ea thp_eb thn_eb ck0 ck0b dout_odd dout_even force_en0 force_val0 vdd vss dfe_slice
xslice_odd ctle_p ctle_n thp_oa thn_oa thp_ob thn_ob ck180 ck180b dout_even dout_odd force_en1 force_val1 vdd vss dfe_slice

* CLOCKS AND DESERIALISERS
xclk ck0_in ck180_in ck0 ck0b ck180 ck180b vdd vss clk_buf
xdiv ck0 rst word_clk vdd vss clk_div
xdeser_even dout_even ck0 word_clk word7 word6 word5 word4 word3 word2 word1 word0 vdd vss deser
xdeser_odd dout_odd ck180 word_clk word15 word14 word13 word12 word11 word10 word9 word8 vdd vss deser

* WIRE ESTIMATES
cw_stage1_p stage1_p vss 10f $ stage 1 to stage 2, 30 um
cw_stage1_n stage1_n vss 10f
cw_ctle_p ctle_p vss 20f $ stage 2 to four slicers, 60 um
cw_ctle_n ctle_n vss 20f
cw_ck0 ck0 vss 15f
cw_ck0b ck0b vss 10f
cw_ck180 ck180 vss 15f
cw_ck180b ck180b vss 10f
cw_dout_even dout_even vss 5f
cw_dout_odd dout_odd vss 5f
cw_word_clk word_clk vss 20f
cw_dac_vcm dac_vcm vss 20f $ gate of the four DACs' sinks
cw_thp_ea thp_ea vss 5f
cw_thn_ea thn_ea vss 5f
cw_thp_eb thp_eb vss 5f
cw_thn_eb thn_eb vss 5f
cw_thp_oa thp_oa vss 5f
cw_thn_oa thn_oa vss 5f
cw_thp_ob thp_ob vss 5f
cw_thn_ob thn_ob vss 5f
.ends rx_data_lane
