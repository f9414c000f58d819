bakpuf read: +3 mV and -3 mV at each cell's gates after calibration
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
vrd rd_source 0 pwl(0.000n 0 3050.000n 0 3050.200n {vdd} 7000.000n {vdd} 7000.200n 0)
rrd rd_source rd 100
vaddr0 addr0_source 0 pwl(0.000n 0 3450.000n 0 3450.200n {vdd} 3850.000n {vdd} 3850.200n 0 4250.000n 0
+ 4250.200n {vdd} 4650.000n {vdd} 4650.200n 0 4850.000n 0 4850.200n {vdd} 5050.000n {vdd}
+ 5050.200n 0 5250.000n 0 5250.200n {vdd} 5450.000n {vdd} 5450.200n 0 5650.000n 0
+ 5650.200n {vdd} 5850.000n {vdd} 5850.200n 0 6050.000n 0 6050.200n {vdd} 6250.000n {vdd}
+ 6250.200n 0 6450.000n 0 6450.200n {vdd} 6650.000n {vdd} 6650.200n 0 6850.000n 0
+ 6850.200n {vdd})
raddr0 addr0_source addr0 100
vaddr1 addr1_source 0 pwl(0.000n 0 3850.000n 0 3850.200n {vdd} 4650.000n {vdd} 4650.200n 0 5050.000n 0
+ 5050.200n {vdd} 5450.000n {vdd} 5450.200n 0 5850.000n 0 5850.200n {vdd} 6250.000n {vdd}
+ 6250.200n 0 6650.000n 0 6650.200n {vdd})
raddr1 addr1_source addr1 100
vaddr2 addr2_source 0 pwl(0.000n 0 4650.000n 0 4650.200n {vdd} 5450.000n {vdd} 5450.200n 0 6250.000n 0
+ 6250.200n {vdd})
raddr2 addr2_source addr2 100
vaddr3 addr3_source 0 pwl(0.000n 0 3050.000n 0 3050.200n {vdd} 3150.000n {vdd} 3150.200n 0 3250.000n 0
+ 3250.200n {vdd} 3350.000n {vdd} 3350.200n 0 3450.000n 0 3450.200n {vdd} 3550.000n {vdd}
+ 3550.200n 0 3650.000n 0 3650.200n {vdd} 3750.000n {vdd} 3750.200n 0 3850.000n 0
+ 3850.200n {vdd} 3950.000n {vdd} 3950.200n 0 4050.000n 0 4050.200n {vdd} 4150.000n {vdd}
+ 4150.200n 0 4250.000n 0 4250.200n {vdd} 4350.000n {vdd} 4350.200n 0 4450.000n 0
+ 4450.200n {vdd} 4550.000n {vdd} 4550.200n 0 5450.000n 0 5450.200n {vdd})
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
vgate_a gac ga pwl(0.000n 0.0000m 3075.000n 0.0000m 3075.200n 45.0000m 3175.000n 45.0000m 3175.200n -118.5000m 3275.000n -118.5000m
+ 3275.200n 195.0000m 3375.000n 195.0000m 3375.200n -121.5000m 3475.000n -121.5000m 3475.200n 45.0000m 3575.000n 45.0000m
+ 3575.200n -118.5000m 3675.000n -118.5000m 3675.200n 195.0000m 3775.000n 195.0000m 3775.200n -121.5000m 3875.000n -121.5000m
+ 3875.200n 45.0000m 3975.000n 45.0000m 3975.200n -118.5000m 4075.000n -118.5000m 4075.200n 195.0000m 4175.000n 195.0000m
+ 4175.200n -121.5000m 4275.000n -121.5000m 4275.200n 45.0000m 4375.000n 45.0000m 4375.200n -118.5000m 4475.000n -118.5000m
+ 4475.200n 195.0000m 4575.000n 195.0000m 4575.200n -121.5000m 4675.000n -121.5000m 4675.200n 121.5000m 4775.000n 121.5000m
+ 4775.200n -121.5000m 4875.000n -121.5000m 4875.200n 121.5000m 4975.000n 121.5000m 4975.200n -121.5000m 5075.000n -121.5000m
+ 5075.200n 121.5000m 5175.000n 121.5000m 5175.200n -121.5000m 5275.000n -121.5000m 5275.200n 121.5000m 5375.000n 121.5000m
+ 5375.200n -121.5000m 5475.000n -121.5000m 5475.200n 121.5000m 5575.000n 121.5000m 5575.200n -121.5000m 5675.000n -121.5000m
+ 5675.200n 121.5000m 5775.000n 121.5000m 5775.200n -121.5000m 5875.000n -121.5000m 5875.200n 121.5000m 5975.000n 121.5000m
+ 5975.200n -121.5000m 6075.000n -121.5000m 6075.200n 121.5000m 6175.000n 121.5000m 6175.200n -121.5000m 6275.000n -121.5000m
+ 6275.200n 121.5000m 6375.000n 121.5000m 6375.200n -121.5000m 6475.000n -121.5000m 6475.200n 121.5000m 6575.000n 121.5000m
+ 6575.200n -121.5000m 6675.000n -121.5000m 6675.200n 121.5000m 6775.000n 121.5000m 6775.200n -121.5000m 6875.000n -121.5000m
+ 6875.200n 121.5000m 6975.000n 121.5000m 6975.200n -121.5000m)
vgate_b gbc gb pwl(0.000n 0.0000m 3075.000n 0.0000m 3075.200n 195.0000m 3175.000n 195.0000m 3175.200n -121.5000m 3275.000n -121.5000m
+ 3275.200n 45.0000m 3375.000n 45.0000m 3375.200n -118.5000m 3475.000n -118.5000m 3475.200n 195.0000m 3575.000n 195.0000m
+ 3575.200n -121.5000m 3675.000n -121.5000m 3675.200n 45.0000m 3775.000n 45.0000m 3775.200n -118.5000m 3875.000n -118.5000m
+ 3875.200n 195.0000m 3975.000n 195.0000m 3975.200n -121.5000m 4075.000n -121.5000m 4075.200n 45.0000m 4175.000n 45.0000m
+ 4175.200n -118.5000m 4275.000n -118.5000m 4275.200n 195.0000m 4375.000n 195.0000m 4375.200n -121.5000m 4475.000n -121.5000m
+ 4475.200n 45.0000m 4575.000n 45.0000m 4575.200n -118.5000m 4675.000n -118.5000m 4675.200n 118.5000m 4775.000n 118.5000m
+ 4775.200n -118.5000m 4875.000n -118.5000m 4875.200n 118.5000m 4975.000n 118.5000m 4975.200n -118.5000m 5075.000n -118.5000m
+ 5075.200n 118.5000m 5175.000n 118.5000m 5175.200n -118.5000m 5275.000n -118.5000m 5275.200n 118.5000m 5375.000n 118.5000m
+ 5375.200n -118.5000m 5475.000n -118.5000m 5475.200n 118.5000m 5575.000n 118.5000m 5575.200n -118.5000m 5675.000n -118.5000m
+ 5675.200n 118.5000m 5775.000n 118.5000m 5775.200n -118.5000m 5875.000n -118.5000m 5875.200n 118.5000m 5975.000n 118.5000m
+ 5975.200n -118.5000m 6075.000n -118.5000m 6075.200n 118.5000m 6175.000n 118.5000m 6175.200n -118.5000m 6275.000n -118.5000m
+ 6275.200n 118.5000m 6375.000n 118.5000m 6375.200n -118.5000m 6475.000n -118.5000m 6475.200n 118.5000m 6575.000n 118.5000m
+ 6575.200n -118.5000m 6675.000n -118.5000m 6675.200n 118.5000m 6775.000n 118.5000m 6775.200n -118.5000m 6875.000n -118.5000m
+ 6875.200n 118.5000m 6975.000n 118.5000m 6975.200n -118.5000m)
vref_a gra gr 0
vref_b grb gr 0

.control
set num_threads=1
save v(clk) v(rst_n) v(cal_done) v(cal_fail) v(refused) v(dvalid) v(dout) v(lclk) v(sa) v(xdut.bla) v(xdut.blb) v(xdut.wl0)
+ v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12)
+ v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
tran 0.5n 7325.0n 0 2n
wrdata waves.txt v(clk) v(rst_n) v(cal_done) v(cal_fail) v(refused) v(dvalid) v(dout) v(lclk) v(sa) v(xdut.bla) v(xdut.blb) v(xdut.wl0)
+ v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12)
+ v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
.endc
.end
