* bias start-up of the whole channel on a 100 ns and a 2 us supply ramp, both ending at 2.5 us, and from
* the bias core's zero-current state with the supply already up
.include ../spice/biquad.spice
.include ../spice/pohtra.spice
.param ramp=100n
.param held=0
vsup vdd 0 dc {vdd} pwl(0 {held*vdd} {2.5u-ramp} {held*vdd} 2.5u {vdd})

* The core's zero-current state is an equilibrium that only the start-up device leaves. A supply ramp
* kicks the core out of it through its capacitances, so it is also started from that state here.
.ic v(xdut.xbias.pg)={held*vdd} v(xdut.xbias.na)=0

* The operating point can also settle in that state (ff, -20 C, 1.98 V), so it starts near the biased one.
.nodeset v(xdut.xbias.pg)={vdd-0.6} v(xdut.xbias.na)=0.5
.include harness.inc
vsrcp src_p 0 dc 0.9
vsrcn src_n 0 dc 0.9
.include static.inc

* every bias line, the core current as the voltage on its resistor, and the start-up node, which must end low
.save v(xdut.vbn) v(xdut.vcm) v(xdut.vatt_cm) v(xdut.ilms) v(xdut.isum) v(xdut.xbias.su) v(xdut.xbias.nr)

.control
set wr_singlescale
set wr_vecnames

* operating point of the same deck, which each line must reach
op
let vbn_op = v(xdut.vbn)
let vcm_op = v(xdut.vcm)
let vatt_cm_op = v(xdut.vatt_cm)
let ilms_op = v(xdut.ilms)
let isum_op = v(xdut.isum)
let core_op = v(xdut.xbias.nr)

* a ramp of 0 stands for the supply already up with the core held in its zero-current state
foreach ramp 100n 2u 0
  if $ramp = 0
    alterparam held=1
  else
    alterparam ramp=$ramp
  end
  reset
  * 20.1 us after the ramps, so that a line that never settles reads longer than the 20 us limit
  tran 20n 22.6u uic
  linearize
  let zero = 0 * time
  let vbn = v(xdut.vbn)
  let vcm = v(xdut.vcm)
  let vatt_cm = v(xdut.vatt_cm)
  let ilms = v(xdut.ilms)
  let isum = v(xdut.isum)
  let su = v(xdut.xbias.su)
  let core = v(xdut.xbias.nr)
  let vbn_op = zero + op1.vbn_op
  let vcm_op = zero + op1.vcm_op
  let vatt_cm_op = zero + op1.vatt_cm_op
  let ilms_op = zero + op1.ilms_op
  let isum_op = zero + op1.isum_op
  let core_op = zero + op1.core_op
  wrdata startup_$ramp vbn vcm vatt_cm ilms isum su core vbn_op vcm_op vatt_cm_op ilms_op isum_op core_op
end
.endc
