lms_core check

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/bias_gm.spice
.include ../build/netlist/multiplier.spice
.include ../build/netlist/integrator.spice
.include ../build/netlist/trim_dac.spice
.include ../build/netlist/comparator.spice
.include ../spice/lms_core.spice

.param vdd=1.8 ftone=20e6

* supply, and the bias of the channel from bias_gm
vdd vdd 0 {vdd}
xbias vdd 0 vbn vcm vatt_cm ibias isum bias_gm
xdsum isum isum 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tone envelopes in volts of differential amplitude: ab on bp, ao on out (its sign flips the product)
vab ab 0 pwl(0 0 200n 0 200.2n 0.02 3600n 0.02 3600.2n 0.1 4850n 0.1 4850.2n 0)
vao ao 0 pwl(0 0 200n 0 200.2n 0.02 1200n 0.02 1200.2n -0.02 2200n -0.02 2200.2n 0.02
+ 3600n 0.02 3600.2n 0.1 4850n 0.1 4850.2n 0)

* bp from the biquad (2 kohm a side), out from the summer (330 ohm a side, 0.25 pF kit MIM a side)
bbp_p bps_p 0 v = v(vcm) + 0.5*v(ab)*sin(2*pi*ftone*time)
bbp_n bps_n 0 v = v(vcm) - 0.5*v(ab)*sin(2*pi*ftone*time)
vbpac_p bps_p bpa_p dc 0 ac 0.5
vbpac_n bps_n bpa_n dc 0 ac 0.5 180
rbp_p bpa_p bp_p 2k
rbp_n bpa_n bp_n 2k
bout_p outs_p 0 v = vdd - 0.4 + 0.5*v(ao)*sin(2*pi*ftone*time)
bout_n outs_n 0 v = vdd - 0.4 - 0.5*v(ao)*sin(2*pi*ftone*time)
rout_p outs_p out_p 330
rout_n outs_n out_n 330
xcl_p out_p 0 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcl_n out_n 0 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1

* logic, 0.2 ns edges
vrst int_reset 0 pwl(0 0 10n 0 10.2n {vdd} 450n {vdd} 450.2n 0
+ 1200n 0 1200.2n {vdd} 1450n {vdd} 1450.2n 0
+ 2200n 0 2200.2n {vdd} 2450n {vdd} 2450.2n 0
+ 3600n 0 3600.2n {vdd} 3850n {vdd} 3850.2n 0
+ 4850n 0 4850.2n {vdd} 5100n {vdd} 5100.2n 0
+ 6100n 0 6100.2n {vdd} 6250n {vdd} 6250.2n 0
+ 6600n 0 6600.2n {vdd} 6750n {vdd} 6750.2n 0
+ 7100n 0 7100.2n {vdd} 7250n {vdd} 7250.2n 0
+ 7600n 0 7600.2n {vdd} 7750n {vdd} 7750.2n 0
+ 8100n 0 8100.2n {vdd} 8250n {vdd} 8250.2n 0
+ 8600n 0 8600.2n {vdd} 8842n {vdd} 8842.2n 0
+ 10903n 0 10903.2n {vdd} 11145n {vdd} 11145.2n 0)
vhold lms_hold 0 pwl(0 0 2800n 0 2800.2n {vdd} 3600n {vdd} 3600.2n 0
+ 10842n 0 10842.2n {vdd} 10903n {vdd} 10903.2n 0
+ 13145n 0 13145.2n {vdd} 13206n {vdd} 13206.2n 0)
vclk cmp_clk 0 pwl(0 0 10857n 0 10857.2n {vdd} 10887n {vdd} 10887.2n 0
+ 13160n 0 13160.2n {vdd} 13190n {vdd} 13190.2n 0)
vcal cal_zero 0 pwl(0 0 3600n 0 3600.2n {vdd})
vhalf trim_half 0 pwl(0 0 8100n 0 8100.2n {vdd})

* trim codes: 100000 to 6.1 us, then 100001 011111 110000 010000, 100000 with trim_half,
* and 100001 then 100000 for the two comparator decisions
vt5 trim5 0 pwl(0 {vdd} 6600n {vdd} 6600.2n 0 7100n 0 7100.2n {vdd} 7600n {vdd} 7600.2n 0 8100n 0 8100.2n {vdd})
vt4 trim4 0 pwl(0 0 6600n 0 6600.2n {vdd} 8100n {vdd} 8100.2n 0)
vt3 trim3 0 pwl(0 0 6600n 0 6600.2n {vdd} 7100n {vdd} 7100.2n 0)
vt2 trim2 0 pwl(0 0 6600n 0 6600.2n {vdd} 7100n {vdd} 7100.2n 0)
vt1 trim1 0 pwl(0 0 6600n 0 6600.2n {vdd} 7100n {vdd} 7100.2n 0)
vt0 trim0 0 pwl(0 0 6100n 0 6100.2n {vdd} 7100n {vdd} 7100.2n 0 8600n 0 8600.2n {vdd} 10903n {vdd} 10903.2n 0)

xdut vdd 0 ibias bp_p bp_n out_p out_n vatt_p vatt_n vatt_cm trim5 trim4 trim3 trim2 trim1 trim0
+ trim_half cal_zero int_reset lms_hold cmp_clk cmp_out lms_core

* probes: integrator differential and common mode, pin amplitudes, and a test current for the output resistance
bvd vd 0 v = v(vatt_p) - v(vatt_n)
bcm cm_error 0 v = (v(vatt_p) + v(vatt_n))/2 - v(vatt_cm)
bv1 v1 0 v = v(bp_p) - v(bp_n)
bv2 v2 0 v = v(out_p) - v(out_n)
itest vatt_n vatt_p dc 0 ac 1

.control
save vd cm_error v1 v2 cmp_out vatt_p vatt_n i(vdd) xdut.xmult.gbp_p xdut.xmult.gbp_n
tran 0.25n 13.3u 0 0.5n

* gain from the slopes with the product positive, then negative
* gains and currents are referred to 0.33 pF, the integrating capacitor of the loop time constant;
* the node also holds the common-mode capacitors and the cell loads, so the physical figures are larger
meas tran a1 pp v1 from=500n to=1100n
meas tran a2 pp v2 from=500n to=1100n
meas tran kp0 find v(vd) at=500n
meas tran kp1 find v(vd) at=1100n
meas tran km0 find v(vd) at=1500n
meas tran km1 find v(vd) at=2100n
let slope_pos = (kp1 - kp0)/600n
let slope_neg = (km1 - km0)/600n
let product = (a1/2)*(a2/2)/2
let k_ua_v2 = 1e6*0.33e-12*(slope_pos - slope_neg)/2/product
let gain_sign = (slope_pos gt 0) - (slope_neg gt 0)
print k_ua_v2 gain_sign

* hold and reset
meas tran h0 find v(vd) at=2850n
meas tran h1 find v(vd) at=3550n
meas tran i0 find v(vd) at=2500n
meas tran i1 find v(vd) at=2750n
let hold_ratio = (h1 - h0)/700n/((i1 - i0)/250n)
meas tran r0 find v(vd) at=3840n
let reset_residual_mv = 1e3*r0
print hold_ratio reset_residual_mv

* offsets with the inputs shorted: with a 100 mV tone at both inputs, then quiet
meas tran l0 find v(vd) at=3950n
meas tran l1 find v(vd) at=4750n
meas tran o0 find v(vd) at=5200n
meas tran o1 find v(vd) at=6000n
let offset_tone_mv2 = 1e12*0.33e-12*(l1 - l0)/800n/k_ua_v2
let offset_mv2 = 1e12*0.33e-12*(o1 - o0)/800n/k_ua_v2
print offset_mv2 offset_tone_mv2

* trim steps
meas tran d10 find v(vd) at=6300n
meas tran d11 find v(vd) at=6550n
meas tran d20 find v(vd) at=6800n
meas tran d21 find v(vd) at=7050n
meas tran d30 find v(vd) at=7300n
meas tran d31 find v(vd) at=7400n
meas tran d40 find v(vd) at=7800n
meas tran d41 find v(vd) at=7900n
meas tran d50 find v(vd) at=8300n
meas tran d51 find v(vd) at=8550n
let i_100000 = 0.33e-12*(o1 - o0)/800n
let i_100001 = 0.33e-12*(d11 - d10)/250n
let i_011111 = 0.33e-12*(d21 - d20)/250n
let i_110000 = 0.33e-12*(d31 - d30)/100n
let i_010000 = 0.33e-12*(d41 - d40)/100n
let i_half = 0.33e-12*(d51 - d50)/250n
let lsb_na = 1e9*(i_100001 - i_011111)/2
let lsb_mv2 = 1e12*(i_100001 - i_011111)/2/k_ua_v2
let dnl_mid_lsb = (i_100000 - i_011111)/((i_100001 - i_011111)/2) - 1
let span_32_lsb = 2*(i_110000 - i_010000)/(i_100001 - i_011111)
let half_lsb = (i_half - i_100000)/((i_100001 - i_011111)/2)
print lsb_na lsb_mv2 dnl_mid_lsb span_32_lsb half_lsb

* comparator at plus and minus half an LSB, SAR timing
meas tran vd_up find v(vd) at=10900n
meas tran cmp_up find v(cmp_out) at=10900n
meas tran vd_down find v(vd) at=13200n
meas tran cmp_down find v(cmp_out) at=13200n
let cmp_up_bit = cmp_up gt 0.9
let cmp_down_bit = cmp_down gt 0.9
let vd_up_mv = 1e3*vd_up
let vd_down_mv = 1e3*vd_down
print vd_up_mv cmp_up_bit vd_down_mv cmp_down_bit

* common mode of vatt against vatt_cm: integrating a tone, held, integrating the offset, after the search steps
meas tran cm_tone_mv avg cm_error from=500n to=1100n
meas tran cm_held_mv avg cm_error from=2850n to=3550n
meas tran cm_offset_mv avg cm_error from=5200n to=6000n
meas tran cm_search_mv avg cm_error from=8300n to=8550n
meas tran cm_low_mv min cm_error from=500n to=8550n
meas tran cm_high_mv max cm_error from=500n to=8550n
let cm_tone_mv = 1e3*cm_tone_mv
let cm_held_mv = 1e3*cm_held_mv
let cm_offset_mv = 1e3*cm_offset_mv
let cm_search_mv = 1e3*cm_search_mv
let cm_low_mv = 1e3*cm_low_mv
let cm_high_mv = 1e3*cm_high_mv
print cm_tone_mv cm_held_mv cm_offset_mv cm_search_mv cm_low_mv cm_high_mv

meas tran idd avg i(vdd) from=5200n to=6000n
let supply_ua = -1e6*idd
print supply_ua

* coupling corner and output resistance, small signal at the start state
ac dec 10 0.1 100meg
let gain_bp = abs(v(xdut.xmult.gbp_p) - v(xdut.xmult.gbp_n))
meas ac g20 find gain_bp at=20meg
let rel = gain_bp/g20
meas ac corner_mhz when rel=0.7071
let corner_mhz = corner_mhz/1e6
let zd = abs(v(vatt_p) - v(vatt_n))
meas ac zdiff find zd at=0.1
let rnode_side_mohm = zdiff/2e6
print corner_mhz rnode_side_mohm
.endc

.end
