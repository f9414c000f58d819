gate_ota loop gain into the gate lines, NORM, SKP and calibration

* LOAD STATES
* norm_on and skp_on drive the mux selects and cell_on the word line of cell 0. ref_on
* drives WLIN16, which selects the reference word line and the mux's reference switch
* as in bakpuf_analog, and CAL with it. vinj and iinj pick the injection of each run.
.param norm_on = 1
.param skp_on = 0
.param cell_on = 1
.param ref_on = 0
.param vinj = 1
.param iinj = 0

* SUPPLIES
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* BIAS CURRENT
* A pfet mirror on its own supply gives the 10 uA a real output impedance.
iref refdiode 0 10u
xref1 refdiode refdiode vbench vbench sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xref2 ibias refdiode vbench vbench sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
ven en 0 {vdd}

* BLOCKS
* The instances follow bakpuf_analog, except that the follower tie of the OTA is
* opened at INN for the probe below.
xbias ibias en nbias pbias feed vr vdd 0 bias
vladder feed il 0                            $ ammeter for the ladder current
xladder il vr vcasc tp vc tn 0 skew_ladder
xota glset ninn gl nbias vdd 0 gate_ota
xmux gl tp tn vc vr norm skp skn wlin16 0 ga gb gr glset vdd 0 skew_mux
CwGL gl 0 40f                                $ wire estimate, OTA to mux and reference gates
xwl wlin0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wlin16 0 vcasc wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9
+ wl10 wl11 wl12 wl13 wl14 wl15 wlr wlx vdd 0 wl_drv
xcore ga gb gr gr wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wlr wlx
+ bla blb nbias vdd dout vdd 0 puf_core           $ LCLK high holds the latch in reset
xdac bla blb 0 0 0 0 vdd cal 0 nbias vdd 0 trim_dac   $ mid code, the first step of the search

* SELECTS
vnorm norm 0 {norm_on*vdd}
vskp skp 0 {skp_on*vdd}
vskn skn 0 0
vcell wlin0 0 {cell_on*vdd}
vref wlin16 0 {ref_on*vdd}
vcal cal 0 {ref_on*vdd}

* LOOP PROBE AT INN
* Middlebrook's double injection. vi is in series between GL and INN, and ii feeds GL
* beside it. Both are 0 V and 0 A at DC, so the OTA still sets GL.
vi ninn gl dc 0 ac {vinj}
ii 0 gl dc 0 ac {iinj}

.control
set num_threads=1

* NORM
alterparam norm_on = 1
alterparam skp_on = 0
alterparam cell_on = 1
alterparam ref_on = 0
alterparam vinj = 1
alterparam iinj = 0
reset
op
echo "NORM operating point (V): VC $&v(vc) GL $&v(gl) GA $&v(ga) GB $&v(gb) GR $&v(gr) BLA $&v(bla)"
let ladder_ua = i(vladder)*1e6
let feed_vsd_v = v(vdd) - v(feed)
print ladder_ua feed_vsd_v
ac dec 40 10 10g
set voltage_run = $curplot
alterparam vinj = 0
alterparam iinj = 1
reset
ac dec 40 10 10g
set norm_run = $curplot
let tv = -{$voltage_run}.v(gl)/{$voltage_run}.v(ninn)
let ti = (1 + i(vi))/(-i(vi))
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac loop_norm_db find loop_db at=10
meas ac ugf_norm_hz when loop_db=0 fall=1
meas ac phase_norm_deg find loop_deg when loop_db=0 fall=1
let pm_norm_deg = 180 + phase_norm_deg
print pm_norm_deg

* SKP
alterparam norm_on = 0
alterparam skp_on = 1
alterparam cell_on = 1
alterparam ref_on = 0
alterparam vinj = 1
alterparam iinj = 0
reset
op
echo "SKP operating point (V): VC $&v(vc) GL $&v(gl) GA $&v(ga) GB $&v(gb) GR $&v(gr) BLA $&v(bla)"
ac dec 40 10 10g
set voltage_run = $curplot
alterparam vinj = 0
alterparam iinj = 1
reset
ac dec 40 10 10g
set skp_run = $curplot
let tv = -{$voltage_run}.v(gl)/{$voltage_run}.v(ninn)
let ti = (1 + i(vi))/(-i(vi))
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac loop_skp_db find loop_db at=10
meas ac ugf_skp_hz when loop_db=0 fall=1
meas ac phase_skp_deg find loop_deg when loop_db=0 fall=1
let pm_skp_deg = 180 + phase_skp_deg
print pm_skp_deg

* CALIBRATION
alterparam norm_on = 1
alterparam skp_on = 0
alterparam cell_on = 0
alterparam ref_on = 1
alterparam vinj = 1
alterparam iinj = 0
reset
op
echo "calibration operating point (V): VC $&v(vc) GL $&v(gl) GA $&v(ga) GB $&v(gb) GR $&v(gr) BLA $&v(bla)"
ac dec 40 10 10g
set voltage_run = $curplot
alterparam vinj = 0
alterparam iinj = 1
reset
ac dec 40 10 10g
set cal_run = $curplot
let tv = -{$voltage_run}.v(gl)/{$voltage_run}.v(ninn)
let ti = (1 + i(vi))/(-i(vi))
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac loop_cal_db find loop_db at=10
meas ac ugf_cal_hz when loop_db=0 fall=1
meas ac phase_cal_deg find loop_deg when loop_db=0 fall=1
let pm_cal_deg = 180 + phase_cal_deg
print pm_cal_deg

* WORST STATE
* The minimum is taken as (a + b - |a - b|)/2 on the three vectors themselves. A state
* whose measure failed then leaves pm_deg undefined, where compose would drop it.
let margin_norm = {$norm_run}.pm_norm_deg
let margin_skp = {$skp_run}.pm_skp_deg
let margin_cal = {$cal_run}.pm_cal_deg
let worst_pair = (margin_norm + margin_skp - abs(margin_norm - margin_skp))/2
let pm_deg = (worst_pair + margin_cal - abs(worst_pair - margin_cal))/2
print pm_deg
.endc
.end
