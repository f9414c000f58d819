* bakpuf model: one matched cell on the sense amplifier over temperature and supply
* Sensitivity of the decision to mobility mismatch, the ladder's skew, the trim LSB and the
* read noise at every combination of -40, 25 and 125 C with 1.62, 1.8 and 1.98 V.

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
ven en 0 {vdd}
xbias ibias en nbias pbias il vr vdd 0 bias
xladder il vr vcasc tp vc tn 0 skew_ladder
xota vc gl gl nbias vdd 0 gate_ota

* SELECTED CELL
* The word line sits at VCASC, as wl_drv drives it, and ammeters split the two sides.
vdelta delta 0 dc 0 ac 1
ega ga gl delta 0 0.5
egb gb gl delta 0 -0.5
xcell ca cb ga gb vcasc cs 0 puf_cell
vca bla ca 0
vcb blb cb 0

* REFERENCE PAIR, DESELECTED
xref bla blb gl gl 0 0 cs 0 puf_refpair

* SENSE AMPLIFIER
* The latch is held in reset, so it loads the bit lines as it does between decisions.
xpre bla blb cs nbias vdd 0 sa_preamp
xdac bla blb code0 code1 code2 code3 code4 cal 0 nbias vdd 0 trim_dac
vcal cal 0 0
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 {vdd}
xlatch bla blb vdd dout vdd 0 sa_latch

* LATCH ALONE, EVALUATING
* A second latch with its clock low and equal inputs rests at its balanced point, where .noise
* gives the input-referred density of its front end.
vlatch_cm latch_cm 0 1
vlatch_in latch_in 0 dc 0 ac 1
elatch_a latch_a latch_cm latch_in 0 0.5
elatch_b latch_b latch_cm latch_in 0 -0.5
xlatch_eval latch_a latch_b 0 dout_eval vdd 0 sa_latch

* KLU gives wrong .noise results in this ngspice.
.options sparse

.control
set num_threads=1
foreach celsius -40 25 125
  foreach supply 1.62 1.8 1.98
    option temp=$celsius
    alter vsupply dc = $supply
    alter ven dc = $supply
    alter vcode4 dc = $supply
    alter vcode0 dc = 0

    * OPERATING POINT AND SKEW
    op
    let skew = v(tp) - v(tn)
    let common = (v(bla) + v(blb)) / 2
    echo "column $celsius $supply skew_v $&skew"
    echo "column $celsius $supply bitline_v $&common"
    alter vlatch_cm dc = $&common

    * MOBILITY SENSITIVITY AND GAIN
    * The gain is a central difference of 1 mV about the matched cell's balance at zero input.
    * m takes the pair devices' own gm at balance. The imbalance of the drain currents over the
    * same 2 mV gave an m 10 % high, because the bit lines swing with it and the cascodes pass
    * less of the change, while a decision is taken with the bit lines balanced.
    alter vdelta dc = -1m
    op
    set run = $curplot
    setplot const
    let output_low = {$run}.v(bla) - {$run}.v(blb)
    alter vdelta dc = 1m
    op
    set run = $curplot
    setplot const
    let output_high = {$run}.v(bla) - {$run}.v(blb)
    alter vdelta dc = 0
    op
    let device_gm = (@m.xcell.xma.msky130_fd_pr__nfet_01v8[gm] + @m.xcell.xmb.msky130_fd_pr__nfet_01v8[gm]) / 2
    set run = $curplot
    setplot const
    let cell_current = ({$run}.i(vca) + {$run}.i(vcb)) / 2
    let cell_conductance = {$run}.device_gm
    let gain = (output_high - output_low) / 2m
    destroy all
    echo "column $celsius $supply cell_current_a $&cell_current"
    echo "column $celsius $supply cell_conductance_s $&cell_conductance"
    echo "column $celsius $supply gain $&gain"

    * PREAMPLIFIER NOISE
    noise v(bla, blb) vdelta dec 20 1k 100g
    setplot noise1
    wrdata noise_preamp_{$celsius}_{$supply}.txt onoise_spectrum
    destroy all

    * LATCH NOISE
    noise v(xlatch_eval.outa, xlatch_eval.outb) vlatch_in dec 20 1k 100g
    setplot noise1
    wrdata noise_latch_{$celsius}_{$supply}.txt inoise_spectrum
    destroy all

    * TRIM LSB
    * The bit lines' crossing at codes 0 and 31 spans 31 LSB. Each is found by bisection on
    * operating points, because a DC sweep under signoff's HSPICE compatibility setting solves
    * every point from scratch.
    foreach code 0 31
      setplot const
      foreach bit 0 1 2 3 4
        if $code = 0
          alter vcode$bit dc = 0
        else
          alter vcode$bit dc = $supply
        end
      end
      let lo = -32m
      let hi = 32m
      let step = 0
      while step < 12
        let mid = (lo + hi) / 2
        alter vdelta dc = $&mid
        op
        if v(bla) > v(blb)
          let const.lo = const.mid
        else
          let const.hi = const.mid
        end
        destroy all
        setplot const
        let step = step + 1
      end
      let crossing = (lo + hi) / 2
      echo "column $celsius $supply crossing_code{$code}_v $&crossing"
    end
    alter vdelta dc = 0
    alter vcode0 dc = 0
    alter vcode1 dc = 0
    alter vcode2 dc = 0
    alter vcode3 dc = 0
  end
end
.endc
