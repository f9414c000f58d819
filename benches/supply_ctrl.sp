bakpuf supply: synthesised controller alone
* The stimulus follows ctrl_run() in scripts/supply_bench.py, which measures the run.
.include models.spice
.include sc_hd_cells.spice
.include controller.spice
* KLU halves the run time of these twenty thousand equations, and no .noise is run here.
.option klu

* SUPPLY
vlogic vdd_logic 0 {vdd}

* CLOCK AND CONTROLS
vclk clk_source 0 pulse(0 {vdd} 25n 0.2n 0.2n 24.8n 50n)
rclk clk_source clk 100
vrst_n rst_n_source 0 pwl(0.000n 0 100.000n 0 100.200n {vdd})
rrst_n rst_n_source rst_n 100
vrd rd_source 0 pwl(0.000n 0 3250.000n 0 3250.200n {vdd} 4050.000n {vdd} 4050.200n 0)
rrd rd_source rd 100
vaddr0 addr0_source 0 pwl(0.000n 0 3250.000n 0 3250.200n {vdd} 3300.000n {vdd} 3300.200n 0 3350.000n 0
+ 3350.200n {vdd} 3400.000n {vdd} 3400.200n 0 3450.000n 0 3450.200n {vdd} 3500.000n {vdd}
+ 3500.200n 0 3550.000n 0 3550.200n {vdd} 3600.000n {vdd} 3600.200n 0 3650.000n 0
+ 3650.200n {vdd} 3700.000n {vdd} 3700.200n 0 3750.000n 0 3750.200n {vdd} 3800.000n {vdd}
+ 3800.200n 0 3850.000n 0 3850.200n {vdd} 3900.000n {vdd} 3900.200n 0 3950.000n 0
+ 3950.200n {vdd} 4000.000n {vdd} 4000.200n 0)
raddr0 addr0_source addr0 100
vaddr1 addr1_source 0 pwl(0.000n 0 3250.000n 0 3250.200n {vdd} 3300.000n {vdd} 3300.200n 0 3400.000n 0
+ 3400.200n {vdd} 3500.000n {vdd} 3500.200n 0 3600.000n 0 3600.200n {vdd} 3700.000n {vdd}
+ 3700.200n 0 3800.000n 0 3800.200n {vdd} 3900.000n {vdd} 3900.200n 0 4000.000n 0
+ 4000.200n {vdd})
raddr1 addr1_source addr1 100
vaddr2 addr2_source 0 pwl(0.000n 0 3300.000n 0 3300.200n {vdd} 3500.000n {vdd} 3500.200n 0 3700.000n 0
+ 3700.200n {vdd} 3900.000n {vdd} 3900.200n 0)
raddr2 addr2_source addr2 100
vaddr3 addr3_source 0 pwl(0.000n 0 3250.000n 0 3250.200n {vdd} 3500.000n {vdd} 3500.200n 0 3900.000n 0
+ 3900.200n {vdd})
raddr3 addr3_source addr3 100
vskew0 skew0_source 0 pwl(0.000n 0)
rskew0 skew0_source skew0 100
vskew1 skew1_source 0 pwl(0.000n 0)
rskew1 skew1_source skew1 100
* SA moves once a cycle in the low phase, as the latch output does, and holds while idle
* (edges 59 to 65), where the latch is not clocked. The search reads at even edges, and SA is
* high for them up to edge 38 and low from edge 40, so the straight search ends at code 0, the
* exchanged one at code 31, and their mean (code 16 with CAL high) needs no end check.
vsa sa_source 0 pwl(0.000n 0 105.000n 0 105.200n {vdd} 155.000n {vdd} 155.200n 0 205.000n 0
+ 205.200n {vdd} 255.000n {vdd} 255.200n 0 305.000n 0 305.200n {vdd} 355.000n {vdd}
+ 355.200n 0 405.000n 0 405.200n {vdd} 455.000n {vdd} 455.200n 0 505.000n 0
+ 505.200n {vdd} 555.000n {vdd} 555.200n 0 605.000n 0 605.200n {vdd} 655.000n {vdd}
+ 655.200n 0 705.000n 0 705.200n {vdd} 755.000n {vdd} 755.200n 0 805.000n 0
+ 805.200n {vdd} 855.000n {vdd} 855.200n 0 905.000n 0 905.200n {vdd} 955.000n {vdd}
+ 955.200n 0 1005.000n 0 1005.200n {vdd} 1055.000n {vdd} 1055.200n 0 1105.000n 0
+ 1105.200n {vdd} 1155.000n {vdd} 1155.200n 0 1205.000n 0 1205.200n {vdd} 1255.000n {vdd}
+ 1255.200n 0 1305.000n 0 1305.200n {vdd} 1355.000n {vdd} 1355.200n 0 1405.000n 0
+ 1405.200n {vdd} 1455.000n {vdd} 1455.200n 0 1505.000n 0 1505.200n {vdd} 1555.000n {vdd}
+ 1555.200n 0 1605.000n 0 1605.200n {vdd} 1655.000n {vdd} 1655.200n 0 1705.000n 0
+ 1705.200n {vdd} 1755.000n {vdd} 1755.200n 0 1805.000n 0 1805.200n {vdd} 1855.000n {vdd}
+ 1855.200n 0 1905.000n 0 1905.200n {vdd} 2005.000n {vdd} 2005.200n 0 2055.000n 0
+ 2055.200n {vdd} 2105.000n {vdd} 2105.200n 0 2155.000n 0 2155.200n {vdd} 2205.000n {vdd}
+ 2205.200n 0 2255.000n 0 2255.200n {vdd} 2305.000n {vdd} 2305.200n 0 2355.000n 0
+ 2355.200n {vdd} 2405.000n {vdd} 2405.200n 0 2455.000n 0 2455.200n {vdd} 2505.000n {vdd}
+ 2505.200n 0 2555.000n 0 2555.200n {vdd} 2605.000n {vdd} 2605.200n 0 2655.000n 0
+ 2655.200n {vdd} 2705.000n {vdd} 2705.200n 0 2755.000n 0 2755.200n {vdd} 2805.000n {vdd}
+ 2805.200n 0 3305.000n 0 3305.200n {vdd} 3355.000n {vdd} 3355.200n 0 3405.000n 0
+ 3405.200n {vdd} 3455.000n {vdd} 3455.200n 0 3505.000n 0 3505.200n {vdd} 3555.000n {vdd}
+ 3555.200n 0 3605.000n 0 3605.200n {vdd} 3655.000n {vdd} 3655.200n 0 3705.000n 0
+ 3705.200n {vdd} 3755.000n {vdd} 3755.200n 0 3805.000n 0 3805.200n {vdd} 3855.000n {vdd}
+ 3855.200n 0 3905.000n 0 3905.200n {vdd} 3955.000n {vdd} 3955.200n 0 4005.000n 0
+ 4005.200n {vdd} 4055.000n {vdd} 4055.200n 0)
rsa sa_source sa 100
ven en_source 0 pwl(0.000n {vdd})
ren en_source en 100

* CONTROLLER
xlogic clk rst_n en rd addr0 addr1 addr2 addr3 skew0 skew1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sa norm skp skn wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wlr wlx code0 code1 code2 code3 code4 cal end lclk dout dvalid cal_done trim0 trim1 trim2 trim3 trim4 mask0 mask1 mask2 mask3 mask4 mask5 mask6 mask7 mask8 mask9 mask10 mask11 mask12 mask13 mask14 mask15 enrol_done key0 key1 key2 key3 key4 key5 key6 key7 key8 key9 key10 key11 key12 key13 key14 key15 key_valid refused cal_fail vdd_logic 0 puf_ctrl
cload_NORM NORM 0 5f
cload_SKP SKP 0 5f
cload_SKN SKN 0 5f
cload_WL0 WL0 0 5f
cload_WL1 WL1 0 5f
cload_WL2 WL2 0 5f
cload_WL3 WL3 0 5f
cload_WL4 WL4 0 5f
cload_WL5 WL5 0 5f
cload_WL6 WL6 0 5f
cload_WL7 WL7 0 5f
cload_WL8 WL8 0 5f
cload_WL9 WL9 0 5f
cload_WL10 WL10 0 5f
cload_WL11 WL11 0 5f
cload_WL12 WL12 0 5f
cload_WL13 WL13 0 5f
cload_WL14 WL14 0 5f
cload_WL15 WL15 0 5f
cload_WLR WLR 0 5f
cload_WLX WLX 0 5f
cload_CODE0 CODE0 0 5f
cload_CODE1 CODE1 0 5f
cload_CODE2 CODE2 0 5f
cload_CODE3 CODE3 0 5f
cload_CODE4 CODE4 0 5f
cload_CAL CAL 0 5f
cload_END END 0 5f
cload_LCLK LCLK 0 5f
cload_DOUT DOUT 0 5f
cload_DVALID DVALID 0 5f
cload_CAL_DONE CAL_DONE 0 5f
cload_TRIM0 TRIM0 0 5f
cload_TRIM1 TRIM1 0 5f
cload_TRIM2 TRIM2 0 5f
cload_TRIM3 TRIM3 0 5f
cload_TRIM4 TRIM4 0 5f
cload_MASK0 MASK0 0 5f
cload_MASK1 MASK1 0 5f
cload_MASK2 MASK2 0 5f
cload_MASK3 MASK3 0 5f
cload_MASK4 MASK4 0 5f
cload_MASK5 MASK5 0 5f
cload_MASK6 MASK6 0 5f
cload_MASK7 MASK7 0 5f
cload_MASK8 MASK8 0 5f
cload_MASK9 MASK9 0 5f
cload_MASK10 MASK10 0 5f
cload_MASK11 MASK11 0 5f
cload_MASK12 MASK12 0 5f
cload_MASK13 MASK13 0 5f
cload_MASK14 MASK14 0 5f
cload_MASK15 MASK15 0 5f
cload_ENROL_DONE ENROL_DONE 0 5f
cload_KEY0 KEY0 0 5f
cload_KEY1 KEY1 0 5f
cload_KEY2 KEY2 0 5f
cload_KEY3 KEY3 0 5f
cload_KEY4 KEY4 0 5f
cload_KEY5 KEY5 0 5f
cload_KEY6 KEY6 0 5f
cload_KEY7 KEY7 0 5f
cload_KEY8 KEY8 0 5f
cload_KEY9 KEY9 0 5f
cload_KEY10 KEY10 0 5f
cload_KEY11 KEY11 0 5f
cload_KEY12 KEY12 0 5f
cload_KEY13 KEY13 0 5f
cload_KEY14 KEY14 0 5f
cload_KEY15 KEY15 0 5f
cload_KEY_VALID KEY_VALID 0 5f
cload_REFUSED REFUSED 0 5f
cload_CAL_FAIL CAL_FAIL 0 5f

.control
set num_threads=1
* The run's tolerance and length come from the command line (tolerance, stop).
option reltol=$tolerance
save i(vlogic) v(clk) v(cal) v(lclk) v(cal_done) v(cal_fail)
tran 1n $stop
let idd = -i(vlogic)
wrdata ctrl.txt idd v(clk) v(cal) v(lclk) v(cal_done) v(cal_fail)
.endc
.end
