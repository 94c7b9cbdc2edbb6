* code centres: phase crossing of vbp over vi at each of the 32 codes
.include ../spice/biquad.spice
.include ../spice/pohtra.spice
vsup vdd 0 {vdd}
.include harness.inc
vsrcp src_p 0 dc 0.9 ac 0.5
vsrcn src_n 0 dc 0.9 ac 0.5 180

.include static.inc

* the summer's band-pass pair loads bp, so the notch is on as in use

.control
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
setplot const
let vsup = op1.supply
alter vnotch dc=$&vsup
let k = 0
foreach code 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  * Each code sweeps 0.65 to 1.45 times its typical centre, which holds the corners' spread of R times C
  * with room. The points lie on one grid of 40 a decade from 2 MHz for every code.
  let typical = 8.2e6 + 2.05e6 * k
  let first = floor(40 * log10(0.65 * typical / 2e6))
  let last = ceil(40 * log10(1.45 * typical / 2e6))
  let low = 2e6 * 10^(first / 40)
  let high = 2e6 * 10^(last / 40)
  ac dec 40 $&low $&high
  let vi = v(xdut.vi_p) - v(xdut.vi_n)
  let vbp = v(xdut.bp_p) - v(xdut.bp_n)
  wrdata ac_{$code}.txt vi vbp
  destroy
  setplot const
  if k < 31
    alter vt$&k dc=$&vsup
  end
  let k = k + 1
end
.endc
