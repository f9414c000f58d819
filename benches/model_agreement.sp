* bakpuf model: decision thresholds of 16 cells through the sense amplifier after trim
* The glue deck switches mismatch on and fixes the seed, so the cells, the reference pair and
* the amplifier each carry their own draw.

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
ven en 0 {vdd}
xbias ibias en nbias pbias il vr vdd 0 bias
xladder il vr vcasc tp vc tn 0 skew_ladder
xota glset gl gl nbias vdd 0 gate_ota

* GATE-LINE SETPOINT
* VR while the reference pair is read, as in the searches, and VC for the cells.
rsetpoint_c vc glset 1e12
rsetpoint_r vr glset 1

* GATE INPUT
* One differential source drives the cells' and the reference pair's gates, split evenly about GL.
vdelta delta 0 0
ega ga gl delta 0 0.5
egb gb gl delta 0 -0.5
egra gra gl delta 0 0.5
egrb grb gl delta 0 -0.5

* CELLS
* Each cell's drains reach the bit lines through ammeters, and each word line is a source.
xcell0 ca0 cb0 ga gb wl0 cs 0 puf_cell
vca0 bla ca0 0
vcb0 blb cb0 0
vwl0 wl0 0 0
xcell1 ca1 cb1 ga gb wl1 cs 0 puf_cell
vca1 bla ca1 0
vcb1 blb cb1 0
vwl1 wl1 0 0
xcell2 ca2 cb2 ga gb wl2 cs 0 puf_cell
vca2 bla ca2 0
vcb2 blb cb2 0
vwl2 wl2 0 0
xcell3 ca3 cb3 ga gb wl3 cs 0 puf_cell
vca3 bla ca3 0
vcb3 blb cb3 0
vwl3 wl3 0 0
xcell4 ca4 cb4 ga gb wl4 cs 0 puf_cell
vca4 bla ca4 0
vcb4 blb cb4 0
vwl4 wl4 0 0
xcell5 ca5 cb5 ga gb wl5 cs 0 puf_cell
vca5 bla ca5 0
vcb5 blb cb5 0
vwl5 wl5 0 0
xcell6 ca6 cb6 ga gb wl6 cs 0 puf_cell
vca6 bla ca6 0
vcb6 blb cb6 0
vwl6 wl6 0 0
xcell7 ca7 cb7 ga gb wl7 cs 0 puf_cell
vca7 bla ca7 0
vcb7 blb cb7 0
vwl7 wl7 0 0
xcell8 ca8 cb8 ga gb wl8 cs 0 puf_cell
vca8 bla ca8 0
vcb8 blb cb8 0
vwl8 wl8 0 0
xcell9 ca9 cb9 ga gb wl9 cs 0 puf_cell
vca9 bla ca9 0
vcb9 blb cb9 0
vwl9 wl9 0 0
xcell10 ca10 cb10 ga gb wl10 cs 0 puf_cell
vca10 bla ca10 0
vcb10 blb cb10 0
vwl10 wl10 0 0
xcell11 ca11 cb11 ga gb wl11 cs 0 puf_cell
vca11 bla ca11 0
vcb11 blb cb11 0
vwl11 wl11 0 0
xcell12 ca12 cb12 ga gb wl12 cs 0 puf_cell
vca12 bla ca12 0
vcb12 blb cb12 0
vwl12 wl12 0 0
xcell13 ca13 cb13 ga gb wl13 cs 0 puf_cell
vca13 bla ca13 0
vcb13 blb cb13 0
vwl13 wl13 0 0
xcell14 ca14 cb14 ga gb wl14 cs 0 puf_cell
vca14 bla ca14 0
vcb14 blb cb14 0
vwl14 wl14 0 0
xcell15 ca15 cb15 ga gb wl15 cs 0 puf_cell
vca15 bla ca15 0
vcb15 blb cb15 0
vwl15 wl15 0 0

* REFERENCE PAIR, DRAINS STRAIGHT OR EXCHANGED
vwlr wlr 0 0
xref drain_a drain_b gra grb wlr 0 cs 0 puf_refpair
rstraight_a drain_a bla 1
rstraight_b drain_b blb 1
rexchange_a drain_a blb 1e12
rexchange_b drain_b bla 1e12

* SENSE AMPLIFIER
xpre bla blb cs nbias vdd 0 sa_preamp
xdac bla blb code0 code1 code2 code3 code4 cal 0 nbias vdd 0 trim_dac
vcal cal 0 0
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0

* LATCH
* Every transient starts from the operating point with the latch in reset and the bit lines
* settled, and DOUT is sampled 4 ns after LCLK falls.
vlclk lclk_source 0 pulse({vdd} 0 1n 0.2n 0.2n 100n 200n)
rlclk lclk_source lclk 100
xlatch bla blb lclk dout vdd 0 sa_latch

.options noinit

.control
set num_threads=1
op
set run = $curplot
setplot const
let supply = {$run}.v(vdd)
let wl_on = {$run}.v(vcasc)
let vhigh = 0.7 * supply
let vlow = 0.3 * supply
let undecided = 0
let code = 0
let lo = 0
let hi = 0
let mid = 0
destroy $run

* SEARCH
* The controller's successive approximation on the reference pair at zero input with CAL high.
* A bit stays set unless the amplifier then reads 1.
alter vwlr dc = $&wl_on
alter vcal dc = $&supply
foreach weight 16 8 4 2 1
  setplot const
  let trial = code + $weight
  let bit = 0
  while bit < 5
    let level = (floor(trial / 2^bit) % 2) * supply
    alter vcode$&bit dc = $&level
    let bit = bit + 1
  end
  tran 0.2n 5.2n
  meas tran decision find v(dout) at=5n
  if decision < const.vlow
    let const.code = const.trial
  else
    if decision < const.vhigh
      let const.undecided = const.undecided + 1
    end
  end
  destroy all
end
setplot const
let bit = 0
while bit < 5
  let level = (floor(code / 2^bit) % 2) * supply
  alter vcode$&bit dc = $&level
  let bit = bit + 1
end
alter vcal dc = 0
echo "agreement search_code $&code"

* THRESHOLDS
* Targets 0 and 1 are the reference pair straight and exchanged, 2 to 17 the cells. DOUT high
* means side A is ahead, so the flip point lies below the trial input, except exchanged. A
* cell's bracket is 4 mV either side of its DC balance, because one that spans every cell's
* mismatch doubles the transients. A flip point at a bracket's edge is reported.
let target = 0
while target < 18
  setplot const
  let center = 0
  let span = 0.04
  let steps = 10
  let ahead_below = 1
  if target < 2
    alter vwlr dc = $&wl_on
    if target = 0
      alter rstraight_a 1
      alter rstraight_b 1
      alter rexchange_a 1e12
      alter rexchange_b 1e12
    else
      alter rstraight_a 1e12
      alter rstraight_b 1e12
      alter rexchange_a 1
      alter rexchange_b 1
      let ahead_below = 0
    end
  else
    let cell = target - 2
    alter vwlr dc = 0
    alter rsetpoint_c 1
    alter rsetpoint_r 1e12
    alter rstraight_a 1
    alter rstraight_b 1
    alter rexchange_a 1e12
    alter rexchange_b 1e12
    alter vwl$&cell dc = $&wl_on
    set name = "$&cell"

    * DC balance of the cell's own currents
    * Bisection on operating points, because a DC sweep under signoff's HSPICE compatibility
    * setting solves every point from scratch.
    let lo = -0.32
    let hi = 0.32
    let step = 0
    while step < 15
      let mid = (lo + hi) / 2
      alter vdelta dc = $&mid
      op
      let imbalance = i(vca{$name}) - i(vcb{$name})
      if imbalance > 0
        let const.hi = const.mid
      else
        let const.lo = const.mid
      end
      destroy all
      setplot const
      let step = step + 1
    end
    let center = (lo + hi) / 2
    if abs(center) > 0.32 * (1 - 2^(-14))
      echo "agreement edge $&target"
    end
    echo "agreement balance $&cell $&center"
    let span = 0.004
    let steps = 7
  end

  let lo = center - span
  let hi = center + span
  let step = 0
  while step < steps
    let mid = (lo + hi) / 2
    alter vdelta dc = $&mid
    tran 0.2n 5.2n
    meas tran decision find v(dout) at=5n
    if decision > const.vhigh
      if const.ahead_below = 1
        let const.hi = const.mid
      else
        let const.lo = const.mid
      end
    else
      if decision > const.vlow
        let const.undecided = const.undecided + 1
      end
      if const.ahead_below = 1
        let const.lo = const.mid
      else
        let const.hi = const.mid
      end
    end
    let const.step = const.step + 1
    destroy all
    setplot const
  end
  let flip = (lo + hi) / 2
  let edge = span * (1 - 2^(1 - steps))
  if abs(flip - center) > edge
    echo "agreement edge $&target"
  end
  echo "agreement flip $&target $&flip"

  alter vdelta dc = 0
  if target > 1
    alter vwl$&cell dc = 0
  end
  let target = target + 1
end
setplot const
echo "agreement undecided $&undecided"
.endc
