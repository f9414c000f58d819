.subckt puf_ctrl_cosim CLK RST_N EN RD ADDR0 ADDR1 ADDR2 ADDR3 SKEW0 SKEW1 ENROL KEYRD LOCK
+ MASK_IN0 MASK_IN1 MASK_IN2 MASK_IN3 MASK_IN4 MASK_IN5 MASK_IN6 MASK_IN7 MASK_IN8 MASK_IN9
+ MASK_IN10 MASK_IN11 MASK_IN12 MASK_IN13 MASK_IN14 MASK_IN15 SA NORM SKP SKN WLIN0 WLIN1
+ WLIN2 WLIN3 WLIN4 WLIN5 WLIN6 WLIN7 WLIN8 WLIN9 WLIN10 WLIN11 WLIN12 WLIN13 WLIN14 WLIN15
+ WLIN16 WLIN17 CODE0 CODE1 CODE2 CODE3 CODE4 CAL END LCLK DOUT DVALID CAL_DONE MASK0 MASK1
+ MASK2 MASK3 MASK4 MASK5 MASK6 MASK7 MASK8 MASK9 MASK10 MASK11 MASK12 MASK13 MASK14 MASK15
+ ENROL_DONE KEY0 KEY1 KEY2 KEY3 KEY4 KEY5 KEY6 KEY7 KEY8 KEY9 KEY10 KEY11 KEY12 KEY13 KEY14
+ KEY15 KEY_VALID REFUSED CAL_FAIL VDD VSS

* INPUT BRIDGES
* The model puf_ctrl_vlog (d_cosim) is defined by the deck, which knows the project's path.
ain [ CLK RST_N EN RD ADDR3 ADDR2 ADDR1 ADDR0 SKEW1 SKEW0 ENROL KEYRD LOCK MASK_IN15 MASK_IN14
+ MASK_IN13 MASK_IN12 MASK_IN11 MASK_IN10 MASK_IN9 MASK_IN8 MASK_IN7 MASK_IN6 MASK_IN5
+ MASK_IN4 MASK_IN3 MASK_IN2 MASK_IN1 MASK_IN0 SA ]
+ [ d_clk d_rst_n d_en d_rd d_addr3 d_addr2 d_addr1 d_addr0 d_skew1 d_skew0 d_enrol d_keyrd
+ d_lock d_mask_in15 d_mask_in14 d_mask_in13 d_mask_in12 d_mask_in11 d_mask_in10 d_mask_in9
+ d_mask_in8 d_mask_in7 d_mask_in6 d_mask_in5 d_mask_in4 d_mask_in3 d_mask_in2 d_mask_in1
+ d_mask_in0 d_sa ] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2})

* CONTROLLER
actrl [ d_clk d_rst_n d_en d_rd d_addr3 d_addr2 d_addr1 d_addr0 d_skew1 d_skew0 d_enrol
+ d_keyrd d_lock d_mask_in15 d_mask_in14 d_mask_in13 d_mask_in12 d_mask_in11 d_mask_in10 d_mask_in9
+ d_mask_in8 d_mask_in7 d_mask_in6 d_mask_in5 d_mask_in4 d_mask_in3 d_mask_in2 d_mask_in1
+ d_mask_in0 d_sa ]
+ [ q_norm q_skp q_skn q_wlin15 q_wlin14 q_wlin13 q_wlin12 q_wlin11 q_wlin10 q_wlin9 q_wlin8
+ q_wlin7 q_wlin6 q_wlin5 q_wlin4 q_wlin3 q_wlin2 q_wlin1 q_wlin0 q_wlin16 q_wlin17 q_code4 q_code3
+ q_code2 q_code1 q_code0 q_cal q_end q_lclk q_dout q_dvalid q_cal_done q_mask15 q_mask14 q_mask13
+ q_mask12 q_mask11 q_mask10 q_mask9 q_mask8 q_mask7 q_mask6 q_mask5 q_mask4 q_mask3 q_mask2
+ q_mask1 q_mask0 q_enrol_done q_key15 q_key14 q_key13 q_key12 q_key11 q_key10 q_key9 q_key8
+ q_key7 q_key6 q_key5 q_key4 q_key3 q_key2 q_key1 q_key0 q_key_valid q_refused q_cal_fail ] puf_ctrl_vlog

* OUTPUT BRIDGES AND DRIVERS
* Edges of 0.2 ns into sky130 inverters give the analog blocks real driven edges.
aout [ q_norm q_skp q_skn q_wlin15 q_wlin14 q_wlin13 q_wlin12 q_wlin11 q_wlin10 q_wlin9
+ q_wlin8 q_wlin7 q_wlin6 q_wlin5 q_wlin4 q_wlin3 q_wlin2 q_wlin1 q_wlin0 q_wlin16 q_wlin17 q_code4
+ q_code3 q_code2 q_code1 q_code0 q_cal q_end q_lclk q_dout q_dvalid q_cal_done q_mask15 q_mask14
+ q_mask13 q_mask12 q_mask11 q_mask10 q_mask9 q_mask8 q_mask7 q_mask6 q_mask5 q_mask4
+ q_mask3 q_mask2 q_mask1 q_mask0 q_enrol_done q_key15 q_key14 q_key13 q_key12 q_key11
+ q_key10 q_key9 q_key8 q_key7 q_key6 q_key5 q_key4 q_key3 q_key2 q_key1 q_key0 q_key_valid
+ q_refused q_cal_fail ]
+ [ s_norm s_skp s_skn s_wlin15 s_wlin14 s_wlin13 s_wlin12 s_wlin11 s_wlin10 s_wlin9 s_wlin8
+ s_wlin7 s_wlin6 s_wlin5 s_wlin4 s_wlin3 s_wlin2 s_wlin1 s_wlin0 s_wlin16 s_wlin17 s_code4 s_code3
+ s_code2 s_code1 s_code0 s_cal s_end s_lclk s_dout s_dvalid s_cal_done s_mask15 s_mask14 s_mask13
+ s_mask12 s_mask11 s_mask10 s_mask9 s_mask8 s_mask7 s_mask6 s_mask5 s_mask4 s_mask3 s_mask2
+ s_mask1 s_mask0 s_enrol_done s_key15 s_key14 s_key13 s_key12 s_key11 s_key10 s_key9 s_key8
+ s_key7 s_key6 s_key5 s_key4 s_key3 s_key2 s_key1 s_key0 s_key_valid s_refused s_cal_fail ] to_level
.model to_level dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)
xbuf_norm s_norm NORM VDD VSS dig_buf
xbuf_skp s_skp SKP VDD VSS dig_buf
xbuf_skn s_skn SKN VDD VSS dig_buf
xbuf_wlin15 s_wlin15 WLIN15 VDD VSS dig_buf
xbuf_wlin14 s_wlin14 WLIN14 VDD VSS dig_buf
xbuf_wlin13 s_wlin13 WLIN13 VDD VSS dig_buf
xbuf_wlin12 s_wlin12 WLIN12 VDD VSS dig_buf
xbuf_wlin11 s_wlin11 WLIN11 VDD VSS dig_buf
xbuf_wlin10 s_wlin10 WLIN10 VDD VSS dig_buf
xbuf_wlin9 s_wlin9 WLIN9 VDD VSS dig_buf
xbuf_wlin8 s_wlin8 WLIN8 VDD VSS dig_buf
xbuf_wlin7 s_wlin7 WLIN7 VDD VSS dig_buf
xbuf_wlin6 s_wlin6 WLIN6 VDD VSS dig_buf
xbuf_wlin5 s_wlin5 WLIN5 VDD VSS dig_buf
xbuf_wlin4 s_wlin4 WLIN4 VDD VSS dig_buf
xbuf_wlin3 s_wlin3 WLIN3 VDD VSS dig_buf
xbuf_wlin2 s_wlin2 WLIN2 VDD VSS dig_buf
xbuf_wlin1 s_wlin1 WLIN1 VDD VSS dig_buf
xbuf_wlin0 s_wlin0 WLIN0 VDD VSS dig_buf
xbuf_wlin16 s_wlin16 WLIN16 VDD VSS dig_buf
xbuf_wlin17 s_wlin17 WLIN17 VDD VSS dig_buf
xbuf_code4 s_code4 CODE4 VDD VSS dig_buf
xbuf_code3 s_code3 CODE3 VDD VSS dig_buf
xbuf_code2 s_code2 CODE2 VDD VSS dig_buf
xbuf_code1 s_code1 CODE1 VDD VSS dig_buf
xbuf_code0 s_code0 CODE0 VDD VSS dig_buf
xbuf_cal s_cal CAL VDD VSS dig_buf
xbuf_end s_end END VDD VSS dig_buf
xbuf_lclk s_lclk LCLK VDD VSS dig_buf
xbuf_dout s_dout DOUT VDD VSS dig_buf
xbuf_dvalid s_dvalid DVALID VDD VSS dig_buf
xbuf_cal_done s_cal_done CAL_DONE VDD VSS dig_buf
xbuf_mask15 s_mask15 MASK15 VDD VSS dig_buf
xbuf_mask14 s_mask14 MASK14 VDD VSS dig_buf
xbuf_mask13 s_mask13 MASK13 VDD VSS dig_buf
xbuf_mask12 s_mask12 MASK12 VDD VSS dig_buf
xbuf_mask11 s_mask11 MASK11 VDD VSS dig_buf
xbuf_mask10 s_mask10 MASK10 VDD VSS dig_buf
xbuf_mask9 s_mask9 MASK9 VDD VSS dig_buf
xbuf_mask8 s_mask8 MASK8 VDD VSS dig_buf
xbuf_mask7 s_mask7 MASK7 VDD VSS dig_buf
xbuf_mask6 s_mask6 MASK6 VDD VSS dig_buf
xbuf_mask5 s_mask5 MASK5 VDD VSS dig_buf
xbuf_mask4 s_mask4 MASK4 VDD VSS dig_buf
xbuf_mask3 s_mask3 MASK3 VDD VSS dig_buf
xbuf_mask2 s_mask2 MASK2 VDD VSS dig_buf
xbuf_mask1 s_mask1 MASK1 VDD VSS dig_buf
xbuf_mask0 s_mask0 MASK0 VDD VSS dig_buf
xbuf_enrol_done s_enrol_done ENROL_DONE VDD VSS dig_buf
xbuf_key15 s_key15 KEY15 VDD VSS dig_buf
xbuf_key14 s_key14 KEY14 VDD VSS dig_buf
xbuf_key13 s_key13 KEY13 VDD VSS dig_buf
xbuf_key12 s_key12 KEY12 VDD VSS dig_buf
xbuf_key11 s_key11 KEY11 VDD VSS dig_buf
xbuf_key10 s_key10 KEY10 VDD VSS dig_buf
xbuf_key9 s_key9 KEY9 VDD VSS dig_buf
xbuf_key8 s_key8 KEY8 VDD VSS dig_buf
xbuf_key7 s_key7 KEY7 VDD VSS dig_buf
xbuf_key6 s_key6 KEY6 VDD VSS dig_buf
xbuf_key5 s_key5 KEY5 VDD VSS dig_buf
xbuf_key4 s_key4 KEY4 VDD VSS dig_buf
xbuf_key3 s_key3 KEY3 VDD VSS dig_buf
xbuf_key2 s_key2 KEY2 VDD VSS dig_buf
xbuf_key1 s_key1 KEY1 VDD VSS dig_buf
xbuf_key0 s_key0 KEY0 VDD VSS dig_buf
xbuf_key_valid s_key_valid KEY_VALID VDD VSS dig_buf
xbuf_refused s_refused REFUSED VDD VSS dig_buf
xbuf_cal_fail s_cal_fail CAL_FAIL VDD VSS dig_buf
.ends puf_ctrl_cosim
