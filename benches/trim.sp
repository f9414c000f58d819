bakpuf trim: reference pair, preamplifier, DAC and latch
* scripts/trim_bench.py links models.spice and blocks.spice in the run folder and reads the
* flip lines. Every block here is simulated from its schematic.
.include models.spice
.include blocks.spice

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
ven en 0 {vdd}
xbias ibias en nbias pbias il vr vdd 0 bias
xladder il vr vcasc tp vc tn 0 skew_ladder
* The reference pair is read as in the searches, with the gate line on VR.
xota vr gl gl nbias vdd 0 gate_ota

* REFERENCE PAIR, STRAIGHT OR EXCHANGED CASCODES
* The resistors stand for the word-line drivers, which put VCASC on one select and VSS on the
* other.
vgra gra gl dc 0 ac 1
vgrb grb gl dc 0
xref bla blb gra grb wlr wlx cs 0 puf_refpair
rwlr_on vcasc wlr 1
rwlr_off wlr 0 1e12
rwlx_on vcasc wlx 1e12
rwlx_off wlx 0 1

* SENSE AMPLIFIER
xpre bla blb cs nbias vdd 0 sa_preamp
xdac bla blb code0 code1 code2 code3 code4 cal 0 nbias vdd 0 trim_dac
vcal cal 0 dc 0
vcode0 code0 0 dc 0
vcode1 code1 0 dc 0
vcode2 code2 0 dc 0
vcode3 code3 0 dc 0
vcode4 code4 0 dc 0

* LATCH
* Every transient starts from the operating point with the latch in reset, so the bit lines
* are settled when LCLK falls at 1 ns and DOUT is read at 5 ns.
vlclk lclk_source 0 pulse({vdd} 0 1n 0.2n 0.2n 100n 200n)
rlclk lclk_source lclk 100
xlatch bla blb lclk dout vdd 0 sa_latch

* KLU gives wrong .noise results in this ngspice.
.options noinit sparse

.control
set num_threads=1
op
set run = $curplot
setplot const
let supply = {$run}.vdd
destroy all
setplot const
let vhigh = 0.7 * supply
let vlow = 0.3 * supply
let undecided = 0

* READ NOISE
* The pair straight at the start code and zero input, as a search's first read. The gain to
* the bit lines refers both densities to the gates, and side A ahead pulls BLA down.
let open = 1e12
let short = 1
alter vcode4 dc = $&supply
alter rwlr_on = $&short
alter rwlr_off = $&open
alter rwlx_on = $&open
alter rwlx_off = $&short
let output_low = 0
let output_high = 0
let common = 0
alter vgra dc = -0.5m
op
let const.output_low = v(bla) - v(blb)
destroy all
setplot const
alter vgra dc = 0.5m
op
let const.output_high = v(bla) - v(blb)
let const.common = (v(bla) + v(blb)) / 2
destroy all
setplot const
alter vgra dc = 0
let gain = (output_low - output_high) / 1m
echo "gain $&gain"
noise v(bla, blb) vgra dec 20 1k 100g
setplot noise1
wrdata noise_preamp.txt onoise_spectrum
destroy all
setplot const
alter vcode4 dc = 0

* The latch alone, at the bit lines' common mode, as a second circuit, which setcirc then
* leaves for the first.
source trim_latch.sp
alter vlatch_cm dc = $&common
let latch_split = 0
op
let const.latch_split = abs(v(xlatch_eval.outa) - v(xlatch_eval.outb))
destroy all
setplot const
echo "latch_split $&latch_split"
noise v(xlatch_eval.outa, xlatch_eval.outb) vlatch_in dec 20 1k 100g
setplot noise1
wrdata noise_latch.txt inoise_spectrum
destroy all
setplot const
setcirc 2

* SETTINGS
* One bisection for each setting: the pair straight at every code (connection 0), exchanged
* at codes 0, 16 and 31 (1), and straight with CAL high at code 16 (2).
let connections = 0 * vector(36)
let codes = vector(36)
let connections[32] = 1
let connections[33] = 1
let connections[34] = 1
let connections[35] = 2
let codes[32] = 0
let codes[33] = 16
let codes[34] = 31
let codes[35] = 16

let job = 0
while job lt 36
  setplot const
  let connection = connections[job]
  let code = codes[job]
  let straight = connection ne 1
  let open = 1e12
  let short = 1
  if straight
    alter rwlr_on = $&short
    alter rwlr_off = $&open
    alter rwlx_on = $&open
    alter rwlx_off = $&short
  else
    alter rwlr_on = $&open
    alter rwlr_off = $&short
    alter rwlx_on = $&short
    alter rwlx_off = $&open
  end
  let level = (connection eq 2) * supply
  alter vcal dc = $&level
  let bit = 0
  while bit lt 5
    let level = (floor(code / 2^bit) % 2) * supply
    alter vcode$&bit dc = $&level
    let bit = bit + 1
  end

  * BISECTION
  * DOUT high means side A is ahead. Straight, the flip point then lies below the trial
  * input, and exchanged, above it.
  let ahead = 0
  let lo = -40m
  let hi = 40m
  let step = 0
  while step lt 10
    let mid = (lo + hi) / 2
    let half = mid / 2
    let minus_half = -half
    alter vgra dc = $&half
    alter vgrb dc = $&minus_half
    tran 0.2n 6n
    meas tran decision find v(dout) at=5n
    let const.ahead = decision gt const.vhigh
    if decision gt const.vlow
      if decision lt const.vhigh
        let const.undecided = const.undecided + 1
      end
    end
    destroy all
    setplot const
    if ahead eq straight
      let hi = mid
    else
      let lo = mid
    end
    let step = step + 1
  end
  let flip = (lo + hi) / 2
  echo "flip $&connection $&code $&flip"
  let job = job + 1
end

* DC CROSSINGS
* The input where the bit lines cross at code 16 without the latch, straight and exchanged,
* which is the preamplifier's and DAC's share of the flip point.
alter vcal dc = 0
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = 0
alter vcode4 dc = $&supply
alter vgrb dc = 0
let open = 1e12
let short = 1
alter rwlr_on = $&short
alter rwlr_off = $&open
alter rwlx_on = $&open
alter rwlx_off = $&short
dc vgra -40m 40m 0.25m
let difference = v(bla) - v(blb)
meas dc crossing when difference=0
echo "crossing 0 $&crossing"
destroy all
setplot const
alter rwlr_on = $&open
alter rwlr_off = $&short
alter rwlx_on = $&short
alter rwlx_off = $&open
dc vgra -40m 40m 0.25m
let difference = v(bla) - v(blb)
meas dc crossing when difference=0
echo "crossing 1 $&crossing"
destroy all
setplot const

echo "undecided $&undecided"
.endc
.end
