bakpuf core_read: +3 mV and -3 mV at each cell's gates, trim set by a bench-side search
.include netlist/bias.sp
.include netlist/skew_ladder.sp
.include netlist/gate_ota.sp
.include netlist/skew_mux.sp
.include netlist/wl_drv.sp
.include netlist/trim_dac.sp
.include netlist/dig_buf.sp
.include benches/bakpuf_harness.sp

* SUPPLY AND BIAS
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5
ibias vdd ibias 10u
rbias_source vdd ibias 1g

* LATCH CLOCK
* A read takes two 50 ns cycles. The latch resets while LCLK is high and decides at its
* falling edge, 75 ns after the read's word line rises.
vlclk lclk_source 0 pulse({vdd} 0 75n 0.2n 0.2n 24.8n 100n)
xlclk lclk_source lclk vdd 0 dig_buf

* SEARCH CONTROLS
* The search reads the reference pair with CAL high, as the controller does. The read
* transient drops both and takes the word lines below.
ven en 0 {vdd}
vnorm norm 0 {vdd}
vskp skp 0 0
vskn skn 0 0
vwlin16 wlin16_source 0 {vdd}
rwlin16 wlin16_source wlin16 100
vcal cal_source 0 {vdd}
rcal cal_source cal 100
vcode0 code0_source 0 0
vcode1 code1_source 0 0
vcode2 code2_source 0 0
vcode3 code3_source 0 0
vcode4 code4_source 0 0
rcode0 code0_source code0 100
rcode1 code1_source code1 100
rcode2 code2_source code2 100
rcode3 code3_source code3 100
rcode4 code4_source code4 100

* WORD LINES
* Cell k is read at +3 mV from 100 ns + 200k ns and at -3 mV 100 ns later, so every read must
* flip DOUT. The gates' common mode steps by +120 mV and -120 mV with them.
vwlin0 wlin0_source 0 pwl(0 0 100n 0 100.2n {vdd} 300n {vdd} 300.2n 0)
vwlin1 wlin1_source 0 pwl(0 0 300n 0 300.2n {vdd} 500n {vdd} 500.2n 0)
vwlin2 wlin2_source 0 pwl(0 0 500n 0 500.2n {vdd} 700n {vdd} 700.2n 0)
vwlin3 wlin3_source 0 pwl(0 0 700n 0 700.2n {vdd} 900n {vdd} 900.2n 0)
vwlin4 wlin4_source 0 pwl(0 0 900n 0 900.2n {vdd} 1100n {vdd} 1100.2n 0)
vwlin5 wlin5_source 0 pwl(0 0 1100n 0 1100.2n {vdd} 1300n {vdd} 1300.2n 0)
vwlin6 wlin6_source 0 pwl(0 0 1300n 0 1300.2n {vdd} 1500n {vdd} 1500.2n 0)
vwlin7 wlin7_source 0 pwl(0 0 1500n 0 1500.2n {vdd} 1700n {vdd} 1700.2n 0)
vwlin8 wlin8_source 0 pwl(0 0 1700n 0 1700.2n {vdd} 1900n {vdd} 1900.2n 0)
vwlin9 wlin9_source 0 pwl(0 0 1900n 0 1900.2n {vdd} 2100n {vdd} 2100.2n 0)
vwlin10 wlin10_source 0 pwl(0 0 2100n 0 2100.2n {vdd} 2300n {vdd} 2300.2n 0)
vwlin11 wlin11_source 0 pwl(0 0 2300n 0 2300.2n {vdd} 2500n {vdd} 2500.2n 0)
vwlin12 wlin12_source 0 pwl(0 0 2500n 0 2500.2n {vdd} 2700n {vdd} 2700.2n 0)
vwlin13 wlin13_source 0 pwl(0 0 2700n 0 2700.2n {vdd} 2900n {vdd} 2900.2n 0)
vwlin14 wlin14_source 0 pwl(0 0 2900n 0 2900.2n {vdd} 3100n {vdd} 3100.2n 0)
vwlin15 wlin15_source 0 pwl(0 0 3100n 0 3100.2n {vdd} 3300n {vdd} 3300.2n 0)
rwlin0 wlin0_source wlin0 100
rwlin1 wlin1_source wlin1 100
rwlin2 wlin2_source wlin2 100
rwlin3 wlin3_source wlin3 100
rwlin4 wlin4_source wlin4 100
rwlin5 wlin5_source wlin5 100
rwlin6 wlin6_source wlin6 100
rwlin7 wlin7_source wlin7 100
rwlin8 wlin8_source wlin8 100
rwlin9 wlin9_source wlin9 100
rwlin10 wlin10_source wlin10 100
rwlin11 wlin11_source wlin11 100
rwlin12 wlin12_source wlin12 100
rwlin13 wlin13_source wlin13 100
rwlin14 wlin14_source wlin14 100
rwlin15 wlin15_source wlin15 100

* COLUMN WITH BENCH OFFSETS
xdut vdd 0 ibias en norm skp skn wlin0 wlin1 wlin2 wlin3 wlin4 wlin5 wlin6 wlin7 wlin8 wlin9
+ wlin10 wlin11 wlin12 wlin13 wlin14 wlin15 wlin16 0 code0 code1 code2 code3 code4 cal 0 lclk dout
+ ga gb gr gac gbc gra grb bakpuf_harness
vgate_a gac ga pulse(121.5m -121.5m 200n 0.2n 0.2n 99.8n 200n)
vgate_b gbc gb pulse(118.5m -118.5m 200n 0.2n 0.2n 99.8n 200n)
vref_a gra gr dc 0
vref_b grb gr dc 0

.control
set num_threads=1
op
set run = $curplot
setplot const
let supply = {$run}.vdd_source

* BENCH-SIDE SEARCH
* Each bit is tried from the operating point and cleared when the reference pair reads 1.
let code = 0
let bit = 4
while bit >= 0
  let trial = code + 2^bit
  let level = 0
  let index = 0
  while index < 5
    let level = (floor(trial / 2^index) % 2) * supply
    alter vcode$&index dc = $&level
    let index = index + 1
  end
  tran 0.5n 90n
  meas tran decision find v(dout) at=90n
  set run = $curplot
  setplot const
  let decision = {$run}.decision
  if decision < 0.3 * supply
    let code = trial
  else
    if decision < 0.7 * supply
      echo "undecided search read at code $&trial"
      quit 1
    end
  end
  let bit = bit - 1
end
echo "trim_code = $&code"

* READS
alter vwlin16 dc = 0
alter vcal dc = 0
tran 0.5n 3300n
set run = $curplot
setplot const
let errors = 0
let read = 0
while read < 32
  let sample = 195e-9 + read * 100e-9
  let expected = (read + 1) % 2
  set at_time = "$&sample"
  setplot $run
  meas tran level find v(dout) at=$at_time
  setplot const
  let out = {$run}.level
  if out > 0.7 * supply
    let bit_read = 1
  else
    let bit_read = 0
    if out > 0.3 * supply
      let errors = errors + 1
    end
  end
  if bit_read ne expected
    let errors = errors + 1
  end
  let read = read + 1
end
echo "sign_errors = $&errors"
.endc
.end
