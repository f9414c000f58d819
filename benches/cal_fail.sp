bakpuf cal_fail: calibration against a bench current past the trim range
* Written by scripts/column_benches.py from its schedule; edit that, not this deck.
.include benches/bakpuf_harness.sp
.include benches/puf_ctrl_cosim.sp
.model puf_ctrl_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/puf_ctrl_cosim.vvp"]

* SUPPLY AND BIAS
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5
ibias vdd ibias 10u
rbias_source vdd ibias 1g

* CLOCK AND CONTROLS
vclk clk_source 0 pulse(0 {vdd} 25n 0.2n 0.2n 24.8n 50n)
rclk clk_source clk 100
vrst_n rst_n_source 0 pwl(0.000n 0 150.000n 0 150.200n {vdd})
rrst_n rst_n_source rst_n 100
vrd rd_source 0 pwl(0.000n 0 3350.000n 0 3350.200n {vdd} 3500.000n {vdd} 3500.200n 0)
rrd rd_source rd 100
vaddr0 addr0_source 0 pwl(0.000n 0 3350.000n 0 3350.200n {vdd})
raddr0 addr0_source addr0 100
vaddr1 addr1_source 0 pwl(0.000n 0)
raddr1 addr1_source addr1 100
vaddr2 addr2_source 0 pwl(0.000n 0 3350.000n 0 3350.200n {vdd})
raddr2 addr2_source addr2 100
vaddr3 addr3_source 0 pwl(0.000n 0)
raddr3 addr3_source addr3 100
vskew0 skew0_source 0 pwl(0.000n 0)
rskew0 skew0_source skew0 100
vskew1 skew1_source 0 pwl(0.000n 0)
rskew1 skew1_source skew1 100
ven en_source 0 pwl(0.000n {vdd})
ren en_source en 100

* CONTROLLER
xctrl clk rst_n en rd addr0 addr1 addr2 addr3 skew0 skew1 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 sa norm skp skn wlin0 wlin1 wlin2
+ wlin3 wlin4 wlin5 wlin6 wlin7 wlin8 wlin9 wlin10 wlin11 wlin12 wlin13 wlin14
+ wlin15 wlin16 wlin17 code0 code1 code2 code3 code4 cal end lclk dout
+ dvalid cal_done mask0 mask1 mask2 mask3 mask4 mask5 mask6 mask7 mask8 mask9
+ mask10 mask11 mask12 mask13 mask14 mask15 enrol_done key0 key1 key2 key3 key4
+ key5 key6 key7 key8 key9 key10 key11 key12 key13 key14 key15 key_valid
+ refused cal_fail vdd 0 puf_ctrl_cosim

* COLUMN WITH BENCH OFFSETS
xdut vdd 0 ibias en norm skp skn wlin0 wlin1 wlin2 wlin3 wlin4 wlin5 wlin6 wlin7 wlin8 wlin9 wlin10 wlin11 wlin12 wlin13 wlin14 wlin15 wlin16 wlin17 code0 code1 code2 code3 code4 cal end lclk sa ga gb gr gac gbc gra grb bakpuf_harness
vgate_a gac ga pwl(0.000n 0.0000m)
vgate_b gbc gb pwl(0.000n 0.0000m)
vref_a gra gr 0
vref_b grb gr 0
ibench_a xdut.bla 0 pwl(0.000n 2500.0000n)
ibench_b xdut.blb 0 pwl(0.000n 0.0000n)

.control
set num_threads=1
save v(clk) v(rst_n) v(cal_done) v(cal_fail) v(refused) v(dvalid) v(dout) v(lclk) v(sa) v(xdut.bla) v(xdut.blb) v(xdut.wl0)
+ v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12)
+ v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
tran 0.5n 3825.0n 0 2n
wrdata waves.txt v(clk) v(rst_n) v(cal_done) v(cal_fail) v(refused) v(dvalid) v(dout) v(lclk) v(sa) v(xdut.bla) v(xdut.blb) v(xdut.wl0)
+ v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12)
+ v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
.endc
.end
