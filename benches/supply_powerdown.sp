bakpuf supply: power-down with the clock running, synthesised controller
.include models.spice
.include blocks.spice
.include sc_hd_cells.spice
.include controller.spice
.include analog.spice

* SUPPLY AND BIAS
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5
vbuffers vdd vdd_buffers 0

* BENCH BIAS SOURCE
* A pfet mirror on its own supply gives IBIAS a real output impedance, so with EN low
* it saturates instead of forcing 10 uA into an open pin. vibias counts the pin current
* into the supply figures.
vbench vbench 0 {vdd}
iref refdiode 0 10u
xref1 refdiode refdiode vbench vbench sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xref2 ibias_source refdiode vbench vbench sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
vibias ibias_source ibias 0
vlogic vdd vdd_logic 0

* CLOCK AND CONTROLS
vclk clk_source 0 pulse(0 {vdd} 25n 0.2n 0.2n 24.8n 50n)
rclk clk_source clk 100
ven en 0 0
vrst_n rst_n 0 {vdd}
vrd rd 0 0
vaddr0 addr0 0 0
vaddr1 addr1 0 0
vaddr2 addr2 0 0
vaddr3 addr3 0 0
vskew0 skew0 0 0
vskew1 skew1 0 0

* CONTROLLER AND OUTPUT BUFFERS
xlogic clk rst_n en rd addr0 addr1 addr2 addr3 skew0 skew1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sa q_norm q_skp q_skn q_wl0 q_wl1 q_wl2 q_wl3 q_wl4 q_wl5 q_wl6 q_wl7 q_wl8 q_wl9 q_wl10 q_wl11 q_wl12 q_wl13 q_wl14 q_wl15 q_wlr q_wlx q_code0 q_code1 q_code2 q_code3 q_code4 q_cal q_end q_lclk q_dout q_dvalid q_cal_done q_trim0 q_trim1 q_trim2 q_trim3 q_trim4 q_mask0 q_mask1 q_mask2 q_mask3 q_mask4 q_mask5 q_mask6 q_mask7 q_mask8 q_mask9 q_mask10 q_mask11 q_mask12 q_mask13 q_mask14 q_mask15 q_enrol_done q_key0 q_key1 q_key2 q_key3 q_key4 q_key5 q_key6 q_key7 q_key8 q_key9 q_key10 q_key11 q_key12 q_key13 q_key14 q_key15 q_key_valid q_refused q_cal_fail vdd_logic 0 puf_ctrl
xbuf_norm q_norm norm vdd_buffers 0 dig_buf
xbuf_skp q_skp skp vdd_buffers 0 dig_buf
xbuf_skn q_skn skn vdd_buffers 0 dig_buf
xbuf_wlin0 q_wl0 wlin0 vdd_buffers 0 dig_buf
xbuf_wlin1 q_wl1 wlin1 vdd_buffers 0 dig_buf
xbuf_wlin2 q_wl2 wlin2 vdd_buffers 0 dig_buf
xbuf_wlin3 q_wl3 wlin3 vdd_buffers 0 dig_buf
xbuf_wlin4 q_wl4 wlin4 vdd_buffers 0 dig_buf
xbuf_wlin5 q_wl5 wlin5 vdd_buffers 0 dig_buf
xbuf_wlin6 q_wl6 wlin6 vdd_buffers 0 dig_buf
xbuf_wlin7 q_wl7 wlin7 vdd_buffers 0 dig_buf
xbuf_wlin8 q_wl8 wlin8 vdd_buffers 0 dig_buf
xbuf_wlin9 q_wl9 wlin9 vdd_buffers 0 dig_buf
xbuf_wlin10 q_wl10 wlin10 vdd_buffers 0 dig_buf
xbuf_wlin11 q_wl11 wlin11 vdd_buffers 0 dig_buf
xbuf_wlin12 q_wl12 wlin12 vdd_buffers 0 dig_buf
xbuf_wlin13 q_wl13 wlin13 vdd_buffers 0 dig_buf
xbuf_wlin14 q_wl14 wlin14 vdd_buffers 0 dig_buf
xbuf_wlin15 q_wl15 wlin15 vdd_buffers 0 dig_buf
xbuf_wlin16 q_wlr wlin16 vdd_buffers 0 dig_buf
xbuf_wlin17 q_wlx wlin17 vdd_buffers 0 dig_buf
xbuf_code0 q_code0 code0 vdd_buffers 0 dig_buf
xbuf_code1 q_code1 code1 vdd_buffers 0 dig_buf
xbuf_code2 q_code2 code2 vdd_buffers 0 dig_buf
xbuf_code3 q_code3 code3 vdd_buffers 0 dig_buf
xbuf_code4 q_code4 code4 vdd_buffers 0 dig_buf
xbuf_cal q_cal cal vdd_buffers 0 dig_buf
xbuf_end q_end end vdd_buffers 0 dig_buf
xbuf_lclk q_lclk lclk vdd_buffers 0 dig_buf
xbuf_dout q_dout dout vdd_buffers 0 dig_buf
xbuf_dvalid q_dvalid dvalid vdd_buffers 0 dig_buf
xbuf_cal_done q_cal_done cal_done vdd_buffers 0 dig_buf
xbuf_mask0 q_mask0 mask0 vdd_buffers 0 dig_buf
xbuf_mask1 q_mask1 mask1 vdd_buffers 0 dig_buf
xbuf_mask2 q_mask2 mask2 vdd_buffers 0 dig_buf
xbuf_mask3 q_mask3 mask3 vdd_buffers 0 dig_buf
xbuf_mask4 q_mask4 mask4 vdd_buffers 0 dig_buf
xbuf_mask5 q_mask5 mask5 vdd_buffers 0 dig_buf
xbuf_mask6 q_mask6 mask6 vdd_buffers 0 dig_buf
xbuf_mask7 q_mask7 mask7 vdd_buffers 0 dig_buf
xbuf_mask8 q_mask8 mask8 vdd_buffers 0 dig_buf
xbuf_mask9 q_mask9 mask9 vdd_buffers 0 dig_buf
xbuf_mask10 q_mask10 mask10 vdd_buffers 0 dig_buf
xbuf_mask11 q_mask11 mask11 vdd_buffers 0 dig_buf
xbuf_mask12 q_mask12 mask12 vdd_buffers 0 dig_buf
xbuf_mask13 q_mask13 mask13 vdd_buffers 0 dig_buf
xbuf_mask14 q_mask14 mask14 vdd_buffers 0 dig_buf
xbuf_mask15 q_mask15 mask15 vdd_buffers 0 dig_buf
xbuf_enrol_done q_enrol_done enrol_done vdd_buffers 0 dig_buf
xbuf_key0 q_key0 key0 vdd_buffers 0 dig_buf
xbuf_key1 q_key1 key1 vdd_buffers 0 dig_buf
xbuf_key2 q_key2 key2 vdd_buffers 0 dig_buf
xbuf_key3 q_key3 key3 vdd_buffers 0 dig_buf
xbuf_key4 q_key4 key4 vdd_buffers 0 dig_buf
xbuf_key5 q_key5 key5 vdd_buffers 0 dig_buf
xbuf_key6 q_key6 key6 vdd_buffers 0 dig_buf
xbuf_key7 q_key7 key7 vdd_buffers 0 dig_buf
xbuf_key8 q_key8 key8 vdd_buffers 0 dig_buf
xbuf_key9 q_key9 key9 vdd_buffers 0 dig_buf
xbuf_key10 q_key10 key10 vdd_buffers 0 dig_buf
xbuf_key11 q_key11 key11 vdd_buffers 0 dig_buf
xbuf_key12 q_key12 key12 vdd_buffers 0 dig_buf
xbuf_key13 q_key13 key13 vdd_buffers 0 dig_buf
xbuf_key14 q_key14 key14 vdd_buffers 0 dig_buf
xbuf_key15 q_key15 key15 vdd_buffers 0 dig_buf
xbuf_key_valid q_key_valid key_valid vdd_buffers 0 dig_buf
xbuf_refused q_refused refused vdd_buffers 0 dig_buf
xbuf_cal_fail q_cal_fail cal_fail vdd_buffers 0 dig_buf

* WHOLE CIRCUIT
xdut vdd 0 ibias en norm skp skn wlin0 wlin1 wlin2 wlin3 wlin4 wlin5 wlin6 wlin7 wlin8 wlin9 wlin10 wlin11 wlin12 wlin13 wlin14 wlin15 wlin16 wlin17 code0 code1 code2 code3 code4 cal end lclk sa bakpuf_analog

* The latch's SR stage holds its last bit with LCLK high, and the operating point would
* otherwise put it at its metastable midpoint with both inverters conducting. It is set
* through DOUT, because an extracted core renames the stage's inner nodes.
.nodeset v(sa)=0

.control
set num_threads=1
save i(vsupply) i(vibias) i(vbuffers) i(vlogic) v(clk) v(lclk) v(vdd) v(ibias) v(sa)
tran 1n 1026.0n
let idd = -i(vsupply) + i(vibias)
wrdata powerdown.txt idd i(vbuffers) i(vlogic) v(clk) v(lclk) v(vdd) v(ibias) v(sa) i(vibias)
.endc
.end
