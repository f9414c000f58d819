bakpuf core_dc: gain from the cell gates to the bit lines and bit-line levels at trim codes 0, 16 and 31
.include benches/bakpuf_harness.sp

* SUPPLY AND BIAS
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5
ibias vdd ibias 10u
rbias_source vdd ibias 1g

* CONTROLS
* Cell 0 is selected in NORM with the latch held in reset (LCLK high), as between decisions.
ven en 0 {vdd}
vnorm norm 0 {vdd}
vskp skp 0 0
vskn skn 0 0
vwlin0 wlin0 0 {vdd}
vwlin16 wlin16 0 0
vcal cal 0 0
vlclk lclk 0 {vdd}
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0

* COLUMN WITH A BENCH OFFSET ON GA
xdut vdd 0 ibias en norm skp skn wlin0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wlin16 0 code0 code1 code2
+ code3 code4 cal 0 lclk dout ga gb gr gac gbc gra grb bakpuf_harness
vgate_a gac ga dc 0 ac 1
vgate_b gbc gb dc 0
vref_a gra gr dc 0
vref_b grb gr dc 0

.control
set num_threads=1
op
set run = $curplot
setplot const
let supply = {$run}.vdd_source
let gain_min = 1e9
let bl_min_v = 1e9
let bl_max_v = 0
let bl_common_min_v = 1e9
let bl_common_flip_min_v = 1e9
let found = 1

* CODES 0, 16 AND 31
foreach code 0 16 31
  let bit = 0
  while bit < 5
    let level = (floor($code / 2^bit) % 2) * supply
    alter vcode$&bit dc = $&level
    let bit = bit + 1
  end
  alter vgate_a dc = 0
  op
  let level_a = v(xdut.bla)
  let level_b = v(xdut.blb)
  set run = $curplot
  setplot const
  let bl_a = {$run}.level_a
  let bl_b = {$run}.level_b

  * FLIP POINT
  * Newton steps on operating points, each slope from a 1 Hz ac run, in place of a DC sweep.
  * A step is held to 20 mV, because a mismatched cell can start the search far out on the
  * flat part of its curve, and the hold halves whenever a step turns back, because at a gain
  * near 20 the linear part is narrower than one step and the search would leap across it.
  let flip = 0
  let change = 1
  let step = 0
  let limit = 20m
  let last = 0
  while (step < 40) & (abs(change) > 1u)
    alter vgate_a dc = $&flip
    op
    let difference = v(xdut.blb) - v(xdut.bla)
    let common = (v(xdut.bla) + v(xdut.blb)) / 2
    set point = $curplot
    ac lin 1 1 1
    let slope = real(v(xdut.blb) - v(xdut.bla))
    set small = $curplot
    setplot const
    let gain = {$small}.slope
    let bl_flip = {$point}.common
    let change = -{$point}.difference / max(gain, 0.01)
    if change * last lt 0
      let limit = limit / 2
    end
    let change = max(min(change, limit), -limit)
    let last = change
    let flip = flip + change
    let step = step + 1
  end
  if abs(change) > 1u
    echo "core_dc: no flip point at code $code"
    let found = 0
  end

  let flip_mv = abs(flip) * 1000
  echo "gain_code{$code} = $&gain"
  echo "offset_code{$code}_abs_mv = $&flip_mv"
  echo "bl_code{$code}_a_v = $&bl_a"
  echo "bl_code{$code}_b_v = $&bl_b"
  let gain_min = min(gain_min, gain)
  let bl_min_v = min(bl_min_v, min(bl_a, bl_b))
  let bl_max_v = max(bl_max_v, max(bl_a, bl_b))
  let bl_common_min_v = min(bl_common_min_v, (bl_a + bl_b) / 2)
  let bl_common_flip_min_v = min(bl_common_flip_min_v, bl_flip)
end

* FIGURES
* A code without a flip point prints no gain, so the rows that use it fail.
if found
  echo "gain_min = $&gain_min"
  echo "bl_common_flip_min_v = $&bl_common_flip_min_v"
end
echo "bl_min_v = $&bl_min_v"
echo "bl_max_v = $&bl_max_v"
echo "bl_common_min_v = $&bl_common_min_v"

* SEARCH COMMON SOURCE
* CS under cell 0 at code 16 and zero input, then with the reference pair selected as the
* straight search selects it.
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = 0
alter vcode4 dc = $&supply
alter vgate_a dc = 0
op
let cs_level = v(xdut.xcore.cs)
set run = $curplot
setplot const
let cs_read_v = {$run}.cs_level
alter vwlin0 dc = 0
alter vwlin16 dc = $&supply
op
let cs_level = v(xdut.xcore.cs)
set run = $curplot
setplot const
let cs_search_v = {$run}.cs_level
let cs_search_shift_mv = abs(cs_search_v - cs_read_v) * 1000
echo "cs_read_v = $&cs_read_v"
echo "cs_search_v = $&cs_search_v"
echo "cs_search_shift_mv = $&cs_search_shift_mv"
.endc
.end
