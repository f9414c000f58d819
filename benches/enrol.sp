bakpuf enrol: enrolment and key read-out of cells with known bench offsets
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
vrd rd_source 0 pwl(0.000n 0)
rrd rd_source rd 100
vaddr0 addr0_source 0 pwl(0.000n 0)
raddr0 addr0_source addr0 100
vaddr1 addr1_source 0 pwl(0.000n 0)
raddr1 addr1_source addr1 100
vaddr2 addr2_source 0 pwl(0.000n 0)
raddr2 addr2_source addr2 100
vaddr3 addr3_source 0 pwl(0.000n 0)
raddr3 addr3_source addr3 100
vskew0 skew0_source 0 pwl(0.000n 0)
rskew0 skew0_source skew0 100
vskew1 skew1_source 0 pwl(0.000n 0)
rskew1 skew1_source skew1 100
venrol enrol_source 0 pwl(0.000n 0 3050.000n 0 3050.200n {vdd} 3100.000n {vdd} 3100.200n 0)
renrol enrol_source enrol 100
vkeyrd keyrd_source 0 pwl(0.000n 0 6450.000n 0 6450.200n {vdd} 6500.000n {vdd} 6500.200n 0)
rkeyrd keyrd_source keyrd 100
ven en_source 0 pwl(0.000n {vdd})
ren en_source en 100

* CONTROLLER
xctrl clk rst_n en rd addr0 addr1 addr2 addr3 skew0 skew1 enrol keyrd
+ 0 mask0 mask1 mask2 mask3 mask4 mask5 mask6 mask7 mask8 mask9 mask10
+ mask11 mask12 mask13 mask14 mask15 sa norm skp skn wlin0 wlin1 wlin2
+ wlin3 wlin4 wlin5 wlin6 wlin7 wlin8 wlin9 wlin10 wlin11 wlin12 wlin13 wlin14
+ wlin15 wlin16 wlin17 code0 code1 code2 code3 code4 cal end lclk dout
+ dvalid cal_done mask0 mask1 mask2 mask3 mask4 mask5 mask6 mask7 mask8 mask9
+ mask10 mask11 mask12 mask13 mask14 mask15 enrol_done key0 key1 key2 key3 key4
+ key5 key6 key7 key8 key9 key10 key11 key12 key13 key14 key15 key_valid
+ refused cal_fail vdd 0 puf_ctrl_cosim

* COLUMN WITH BENCH OFFSETS
xdut vdd 0 ibias en norm skp skn wlin0 wlin1 wlin2 wlin3 wlin4 wlin5 wlin6 wlin7 wlin8 wlin9 wlin10 wlin11 wlin12 wlin13 wlin14 wlin15 wlin16 wlin17 code0 code1 code2 code3 code4 cal end lclk sa ga gb gr gac gbc gra grb bakpuf_harness
bgate_a gac ga v=(+0.03*v(wlin0) -0.005*v(wlin1) -0.03*v(wlin2) +0.005*v(wlin3)
+ +0.03*v(wlin4) -0.005*v(wlin5) -0.03*v(wlin6) +0.005*v(wlin7)
+ +0.03*v(wlin8) -0.005*v(wlin9) -0.03*v(wlin10) +0.005*v(wlin11)
+ +0.03*v(wlin12) -0.005*v(wlin13) -0.03*v(wlin14) +0.005*v(wlin15))/{vdd}
bgate_b gbc gb v=(-0.03*v(wlin0) +0.005*v(wlin1) +0.03*v(wlin2) -0.005*v(wlin3)
+ -0.03*v(wlin4) +0.005*v(wlin5) +0.03*v(wlin6) -0.005*v(wlin7)
+ -0.03*v(wlin8) +0.005*v(wlin9) +0.03*v(wlin10) -0.005*v(wlin11)
+ -0.03*v(wlin12) +0.005*v(wlin13) +0.03*v(wlin14) -0.005*v(wlin15))/{vdd}
vref_a gra gr 0
vref_b grb gr 0

.control
set num_threads=1
save v(clk) v(cal_done) v(lclk) v(enrol_done) v(key_valid) v(mask0) v(mask1) v(mask2) v(mask3) v(mask4) v(mask5) v(mask6)
+ v(mask7) v(mask8) v(mask9) v(mask10) v(mask11) v(mask12) v(mask13) v(mask14) v(mask15) v(key0) v(key1) v(key2)
+ v(key3) v(key4) v(key5) v(key6) v(key7) v(key8) v(key9) v(key10) v(key11) v(key12) v(key13) v(key14)
+ v(key15) v(cal_fail)
tran 0.5n 9025.0n 0 2n
wrdata waves.txt v(clk) v(cal_done) v(lclk) v(enrol_done) v(key_valid) v(mask0) v(mask1) v(mask2) v(mask3) v(mask4) v(mask5) v(mask6)
+ v(mask7) v(mask8) v(mask9) v(mask10) v(mask11) v(mask12) v(mask13) v(mask14) v(mask15) v(key0) v(key1) v(key2)
+ v(key3) v(key4) v(key5) v(key6) v(key7) v(key8) v(key9) v(key10) v(key11) v(key12) v(key13) v(key14)
+ v(key15) v(cal_fail)
.endc
.end
