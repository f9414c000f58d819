* bakpuf model: decision threshold of a matched cell under a current-factor step, through the sense amplifier
* Mismatch is off. The step is set by the pair's instance multipliers, which scale a device's
* current at every bias and leave its threshold alone, as parallel devices would. The BSIM4
* mobility multiplier was not used, because velocity saturation makes the current follow it by
* 2.4 % to 3.9 % for a step of 4 %, depending on the gate drive.

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
ven en 0 {vdd}
xbias ibias en nbias pbias il vr vdd 0 bias
xladder il vr vcasc tp vc tn 0 skew_ladder
xota vc gl gl nbias vdd 0 gate_ota

* GATE INPUT
vdelta delta 0 0
ega ga gl delta 0 0.5
egb gb gl delta 0 -0.5

* CELLS
* Cell 0 is read with its word line at VCASC, and the other 15 load the bit lines deselected.
xcell0 bla blb ga gb vcasc cs 0 puf_cell
xcell1 bla blb ga gb 0 cs 0 puf_cell
xcell2 bla blb ga gb 0 cs 0 puf_cell
xcell3 bla blb ga gb 0 cs 0 puf_cell
xcell4 bla blb ga gb 0 cs 0 puf_cell
xcell5 bla blb ga gb 0 cs 0 puf_cell
xcell6 bla blb ga gb 0 cs 0 puf_cell
xcell7 bla blb ga gb 0 cs 0 puf_cell
xcell8 bla blb ga gb 0 cs 0 puf_cell
xcell9 bla blb ga gb 0 cs 0 puf_cell
xcell10 bla blb ga gb 0 cs 0 puf_cell
xcell11 bla blb ga gb 0 cs 0 puf_cell
xcell12 bla blb ga gb 0 cs 0 puf_cell
xcell13 bla blb ga gb 0 cs 0 puf_cell
xcell14 bla blb ga gb 0 cs 0 puf_cell
xcell15 bla blb ga gb 0 cs 0 puf_cell

* REFERENCE PAIR, DESELECTED
xref bla blb gl gl 0 0 cs 0 puf_refpair

* SENSE AMPLIFIER
* The DAC sits at its mid code 16 with CAL low.
xpre bla blb cs nbias vdd 0 sa_preamp
xdac bla blb code0 code1 code2 code3 code4 cal 0 nbias vdd 0 trim_dac
vcal cal 0 0
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 {vdd}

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
let vhigh = 0.7 * supply
let vlow = 0.3 * supply
let undecided = 0
let center = 0
let lo = 0
let hi = 0
let mid = 0
destroy $run

* THRESHOLDS
* The step of dbeta/beta is split evenly, MA at 1 + step/2 and MB at 1 - step/2, so the even
* terms of the pair's curvature cancel. Zero step comes first at each temperature and centres
* the other brackets. DOUT high means side A is ahead, so the flip point lies below the trial
* input. A flip point at a bracket's edge is reported.
foreach celsius -40 25 125
  option temp=$celsius
  foreach step 0 0.05 -0.05
    setplot const
    let multiplier_a = 1 + $step / 2
    let multiplier_b = 1 - $step / 2
    alter @m.xcell0.xma.msky130_fd_pr__nfet_01v8[m] = $&multiplier_a
    alter @m.xcell0.xmb.msky130_fd_pr__nfet_01v8[m] = $&multiplier_b
    let span = 0.008
    let steps = 12
    let lo = center - span
    let hi = center + span
    let count = 0
    while count < steps
      let mid = (lo + hi) / 2
      alter vdelta dc = $&mid
      tran 0.2n 5.2n
      meas tran decision find v(dout) at=5n
      if decision > const.vhigh
        let const.hi = const.mid
      else
        if decision > const.vlow
          let const.undecided = const.undecided + 1
        end
        let const.lo = const.mid
      end
      destroy all
      setplot const
      let count = count + 1
    end
    let flip = (lo + hi) / 2
    if abs(flip - center) > span * (1 - 2^(1 - steps))
      echo "agreement edge $celsius $&supply $step"
    end
    echo "agreement flip $celsius $&supply $step $&flip"
    if $step = 0
      let center = flip
    end
  end
  let center = 0
  alter vdelta dc = 0
end
setplot const
echo "agreement undecided $&undecided"
.endc
