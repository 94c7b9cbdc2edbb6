* passband with the notch disabled, at the lowest and the top code, small signal and 100 mV tones
.include ../spice/biquad.spice
.include ../spice/pohtra.spice
vsup vdd 0 {vdd}
.include harness.inc
vsrcp src_p 0 dc 0.9 ac 0.5 sin(0.9 0.05 1e6)
vsrcn src_n 0 dc 0.9 ac 0.5 180 sin(0.9 -0.05 1e6)
.include static.inc

.control
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
setplot const
let vsup = op1.supply
foreach code 0 31
  if $code = 31
    let k = 0
    while k < 31
      alter vt$&k dc=$&vsup
      let k = k + 1
    end
  end

  ac dec 50 1meg 264meg
  let vin = v(src_p) - v(src_n)
  let vout = v(out_p) - v(out_n)
  wrdata ac_{$code}.txt vin vout
  destroy
  setplot const

  * 100 mV peak tones, fitted by pohtra.passband over their last two periods
  foreach mhz 1 10 50 150 264
    let f = $mhz * 1e6
    let step = 1 / (40 * f)
    let settle = 0.5 / f
    if settle < 25e-9
      let settle = 25e-9
    end
    let stop = settle + 2 / f
    alter @vsrcp[sin] = [ 0.9 0.05 $&f ]
    alter @vsrcn[sin] = [ 0.9 -0.05 $&f ]
    tran $&step $&stop 0 $&step
    linearize
    let vin = v(src_p) - v(src_n)
    let vout = v(out_p) - v(out_n)
    wrdata tone_{$code}_{$mhz}.txt vin vout
    destroy
    setplot const
  end
end
.endc
