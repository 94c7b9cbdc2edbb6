* loop gain of every common-mode loop: the biquad's two at codes 0 and 31, and the integrator's
.include ../spice/biquad.spice

vsup vdd 0 {vdd}
xbias vdd 0 vbn vcm vatt_cm ilms isum bias_gm
vsrc src 0 dc 0.9
xin 0 src src vcm vi_p vi_n incouple
xarray vdd 0 vi_p vi_n bp_p bp_n lp_p lp_n vbn vcmfb_bp vcmfb_lp
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 biquad_array

* a voltage and a current probe at each feedback amplifier's output, for Tian's two-injection loop gain
xcmbp vdd 0 bp_p bp_n vcm vbn drive_bp cmfb
xcmlp vdd 0 lp_p lp_n vcm vbn drive_lp cmfb
vpbp drive_bp vcmfb_bp dc 0 ac 0
ipbp 0 drive_bp dc 0 ac 0
vplp drive_lp vcmfb_lp dc 0 ac 0
iplp 0 drive_lp dc 0 ac 0

* summer bias output into its diode's stand-in
xdsum isum isum 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LMS core, held, with both vatt nodes on one net and the inputs at vcm
xmult vdd 0 ilms vcm vcm vcm vcm vatt_cm 0 vdd vatt vatt vatt iref multiplier
xint vdd 0 ilms vatt vatt vatt_cm 0 vdd drive_int integrator
xdac vdd 0 iref vdd 0 0 0 0 0 0 vdd vatt vatt vatt trim_dac
xcmp vdd 0 vatt vatt 0 cmp_out comparator
* summer gates and wiring on both vatt nodes, estimate
cvatt vatt 0 70f

* The integrator's common-mode loop closes inside the cell, so it is measured held: its load current
* leaves through dump, reaches vatt through the probe, and the integral path that lms_hold opens is
* joined again by vjoin. A probe at the sense gates in loop mode, on a copy of the cell, gave 1 to 3
* degrees less.
vjoin xint.vpi xint.vpf dc 0
vpint drive_int vatt dc 0 ac 0
ipint 0 drive_int dc 0 ac 0

vt0 therm0 0 dc 0
vt1 therm1 0 dc 0
vt2 therm2 0 dc 0
vt3 therm3 0 dc 0
vt4 therm4 0 dc 0
vt5 therm5 0 dc 0
vt6 therm6 0 dc 0
vt7 therm7 0 dc 0
vt8 therm8 0 dc 0
vt9 therm9 0 dc 0
vt10 therm10 0 dc 0
vt11 therm11 0 dc 0
vt12 therm12 0 dc 0
vt13 therm13 0 dc 0
vt14 therm14 0 dc 0
vt15 therm15 0 dc 0
vt16 therm16 0 dc 0
vt17 therm17 0 dc 0
vt18 therm18 0 dc 0
vt19 therm19 0 dc 0
vt20 therm20 0 dc 0
vt21 therm21 0 dc 0
vt22 therm22 0 dc 0
vt23 therm23 0 dc 0
vt24 therm24 0 dc 0
vt25 therm25 0 dc 0
vt26 therm26 0 dc 0
vt27 therm27 0 dc 0
vt28 therm28 0 dc 0
vt29 therm29 0 dc 0
vt30 therm30 0 dc 0

.control
op
let supply = v(vdd)
setplot const
let vsup = op1.supply
foreach code 0 31
  if $code > 0
    let k = 0
    while k < 31
      alter vt$&k dc=$&vsup
      let k = k + 1
    end
  end

  alter @vpbp[acmag]=1
  ac dec 20 10k 10g
  let vx1 = v(drive_bp)
  let ix1 = i(vpbp)
  set first = $curplot
  alter @vpbp[acmag]=0
  alter @ipbp[acmag]=1
  ac dec 20 10k 10g
  let vx2 = v(drive_bp)
  let ix2 = i(vpbp)
  let loop_bp = -1 / (1 - 1 / (2 * ({$first}.ix1 * vx2 - {$first}.vx1 * ix2) + {$first}.vx1 + ix2))
  let gain_db = db(loop_bp)
  let margin = 180 + cph(loop_bp) * 180 / pi
  meas ac pm_min_deg find margin when gain_db=0 fall=1
  meas ac loop_gain_db find gain_db at=10k
  alter @ipbp[acmag]=0
  destroy all
  setplot const

  alter @vplp[acmag]=1
  ac dec 20 10k 10g
  let vx1 = v(drive_lp)
  let ix1 = i(vplp)
  set first = $curplot
  alter @vplp[acmag]=0
  alter @iplp[acmag]=1
  ac dec 20 10k 10g
  let vx2 = v(drive_lp)
  let ix2 = i(vplp)
  let loop_lp = -1 / (1 - 1 / (2 * ({$first}.ix1 * vx2 - {$first}.vx1 * ix2) + {$first}.vx1 + ix2))
  let gain_db = db(loop_lp)
  let margin = 180 + cph(loop_lp) * 180 / pi
  meas ac pm_min_deg find margin when gain_db=0 fall=1
  meas ac loop_gain_db find gain_db at=10k
  alter @iplp[acmag]=0
  destroy all
  setplot const
end

* integrator common-mode loop, the same at every code
alter @vpint[acmag]=1
ac dec 20 10k 1g
let vx1 = v(drive_int)
let ix1 = i(vpint)
set first = $curplot
alter @vpint[acmag]=0
alter @ipint[acmag]=1
ac dec 20 10k 1g
let vx2 = v(drive_int)
let ix2 = i(vpint)
let loop_int = -1 / (1 - 1 / (2 * ({$first}.ix1 * vx2 - {$first}.vx1 * ix2) + {$first}.vx1 + ix2))
let gain_db = db(loop_int)
let margin = 180 + cph(loop_int) * 180 / pi
meas ac pm_min_deg find margin when gain_db=0 fall=1
.endc
