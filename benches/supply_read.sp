bakpuf supply: continuous reads after calibration, controller in d_cosim
* The stimulus follows schedule() in scripts/supply_bench.py, which measures the run.
.include models.spice
.include blocks.spice
.include analog.spice
.include cosim_wrapper.spice
.model puf_ctrl_vlog d_cosim simulation="ivlng" sim_args=["./cosim.vvp"]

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

* CLOCK AND CONTROLS
vclk clk_source 0 pulse(0 {vdd} 25n 0.2n 0.2n 24.8n 50n)
rclk clk_source clk 100
vrst_n rst_n_source 0 pwl(0.000n 0 150.000n 0 150.200n {vdd})
rrst_n rst_n_source rst_n 100
vrd rd_source 0 pwl(0.000n 0 3050.000n 0 3050.200n {vdd} 4600.000n {vdd} 4600.200n 0)
rrd rd_source rd 100
vaddr0 addr0_source 0 pwl(0.000n 0 3150.000n 0 3150.200n {vdd} 3250.000n {vdd} 3250.200n 0 3350.000n 0
+ 3350.200n {vdd} 3450.000n {vdd} 3450.200n 0 3550.000n 0 3550.200n {vdd} 3650.000n {vdd}
+ 3650.200n 0 3750.000n 0 3750.200n {vdd} 3850.000n {vdd} 3850.200n 0 3950.000n 0
+ 3950.200n {vdd} 4050.000n {vdd} 4050.200n 0 4150.000n 0 4150.200n {vdd} 4250.000n {vdd}
+ 4250.200n 0 4350.000n 0 4350.200n {vdd} 4450.000n {vdd} 4450.200n 0 4550.000n 0
+ 4550.200n {vdd})
raddr0 addr0_source addr0 100
vaddr1 addr1_source 0 pwl(0.000n 0 3250.000n 0 3250.200n {vdd} 3450.000n {vdd} 3450.200n 0 3650.000n 0
+ 3650.200n {vdd} 3850.000n {vdd} 3850.200n 0 4050.000n 0 4050.200n {vdd} 4250.000n {vdd}
+ 4250.200n 0 4450.000n 0 4450.200n {vdd})
raddr1 addr1_source addr1 100
vaddr2 addr2_source 0 pwl(0.000n 0 3450.000n 0 3450.200n {vdd} 3850.000n {vdd} 3850.200n 0 4250.000n 0
+ 4250.200n {vdd})
raddr2 addr2_source addr2 100
vaddr3 addr3_source 0 pwl(0.000n 0 3850.000n 0 3850.200n {vdd})
raddr3 addr3_source addr3 100
vskew0 skew0_source 0 pwl(0.000n 0)
rskew0 skew0_source skew0 100
vskew1 skew1_source 0 pwl(0.000n 0)
rskew1 skew1_source skew1 100
ven en_source 0 pwl(0.000n {vdd})
ren en_source en 100

* CONTROLLER AND OUTPUT BUFFERS
xctrl clk rst_n en rd addr0 addr1 addr2 addr3 skew0 skew1 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 sa norm skp skn wlin0 wlin1 wlin2
+ wlin3 wlin4 wlin5 wlin6 wlin7 wlin8 wlin9 wlin10 wlin11 wlin12 wlin13 wlin14
+ wlin15 wlin16 wlin17 code0 code1 code2 code3 code4 cal end lclk dout
+ dvalid cal_done mask0 mask1 mask2 mask3 mask4 mask5 mask6 mask7 mask8 mask9
+ mask10 mask11 mask12 mask13 mask14 mask15 enrol_done key0 key1 key2 key3 key4
+ key5 key6 key7 key8 key9 key10 key11 key12 key13 key14 key15 key_valid
+ refused cal_fail vdd_buffers 0 puf_ctrl_cosim

* WHOLE CIRCUIT
xdut vdd 0 ibias en norm skp skn wlin0 wlin1 wlin2 wlin3 wlin4 wlin5 wlin6 wlin7 wlin8 wlin9 wlin10 wlin11 wlin12 wlin13 wlin14 wlin15 wlin16 wlin17 code0 code1 code2 code3 code4 cal end lclk sa bakpuf_analog

.control
set num_threads=1
save i(vsupply) i(vibias) i(vbuffers) v(clk) v(cal_done) v(dvalid) v(lclk) v(cal_fail)
tran 0.5n 4925.0n 0 2n
let idd = -i(vsupply) + i(vibias)
wrdata read.txt idd i(vbuffers) v(clk) v(cal_done) v(dvalid) v(lclk) v(cal_fail)
.endc
.end
