* band-pass biquad: C1 at bp, C2 at lp, every transconductor is one gm_cell unit

* one thermometer step, one unit of each transconductor
.subckt biquad_slice vdd vss vi_p vi_n bp_p bp_n lp_p lp_n en vbn vcmfb_bp vcmfb_lp
* input
xgm1 vss vi_p vi_n en vbn bp_p bp_n gm_cell
* damping, inputs crossed
xgm2 vss bp_n bp_p en vbn bp_p bp_n gm_cell
* resonator
xgm3 vss bp_p bp_n en vbn lp_p lp_n gm_cell
xgm4 vss lp_n lp_p en vbn bp_p bp_n gm_cell
* loads, switched with the units
xload vdd vss en vcmfb_bp vcmfb_lp bp_p bp_n lp_p lp_n slice_load
.ends biquad_slice

.subckt biquad_array vdd vss vi_p vi_n bp_p bp_n lp_p lp_n vbn vcmfb_bp vcmfb_lp
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15
+ therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30

* base, four units always on
xb0 vdd vss vi_p vi_n bp_p bp_n lp_p lp_n vdd vbn vcmfb_bp vcmfb_lp biquad_slice
xb1 vdd vss vi_p vi_n bp_p bp_n lp_p lp_n vdd vbn vcmfb_bp vcmfb_lp biquad_slice
xb2 vdd vss vi_p vi_n bp_p bp_n lp_p lp_n vdd vbn vcmfb_bp vcmfb_lp biquad_slice
xb3 vdd vss vi_p vi_n bp_p bp_n lp_p lp_n vdd vbn vcmfb_bp vcmfb_lp biquad_slice

* switched slices, slice k on while code > k
xs0 vdd vss vi_p vi_n bp_p bp_n lp_p lp_n therm0 vbn vcmfb_bp vcmfb_lp biquad_slice
xs1 vdd vss vi_p vi_n bp_p bp_n lp_p lp_n therm1 vbn vcmfb_bp vcmfb_lp biquad_slice
xs2 vdd vss vi_p vi_n bp_p bp_n lp_p lp_n therm2 vbn vcmfb_bp vcmfb_lp biquad_slice
xs3 vdd vss vi_p vi_n bp_p bp_n lp_p lp_n therm3 vbn vcmfb_bp vcmfb_lp biquad_slice
xs4 vdd vss vi_p vi_n bp_p bp_n lp_p lp_n therm4 vbn vcmfb_bp vcmfb_lp biquad_slice
xs5 vdd vss vi_p vi_n bp_p bp_n lp_p lp_n therm5 vbn vcmfb_bp vcmfb_lp biquad_slice
xs6 vdd vss vi_p vi_n bp_p bp_n lp_p lp_n therm6 vbn vcmfb_bp vcmfb_lp biquad_slice
xs7 vdd vss vi_p vi_n bp_p bp_n lp_p lp_n therm7 vbn vcmfb_bp vcmfb_lp biquad_slice
xs8 vdd vss vi_p vi_n bp_p bp_n lp_p lp_n therm8 vbn vcmfb_bp vcmfb_lp biquad_slice
xs9 vdd vss vi_p vi_n bp_p bp_n lp_p lp_n therm9 vbn vcmfb_bp vcmfb_lp biquad_slice
xs10 vdd vss vi_p vi_n bp_p bp_n lp_p lp_n therm10 vbn vcmfb_bp vcmfb_lp biquad_slice
xs11 vdd vss vi_p vi_n bp_p bp_n lp_p lp_n therm11 vbn vcmfb_bp vcmfb_lp biquad_slice
xs12 vdd vss vi_p vi_n bp_p bp_n lp_p lp_n therm12 vbn vcmfb_bp vcmfb_lp biquad_slice
xs13 vdd vss vi_p vi_n bp_p bp_n lp_p lp_n therm13 vbn vcmfb_bp vcmfb_lp biquad_slice
xs14 vdd vss vi_p vi_n bp_p bp_n lp_p lp_n therm14 vbn vcmfb_bp vcmfb_lp biquad_slice
xs15 vdd vss vi_p vi_n bp_p bp_n lp_p lp_n therm15 vbn vcmfb_bp vcmfb_lp biquad_slice
xs16 vdd vss vi_p vi_n bp_p bp_n lp_p lp_n therm16 vbn vcmfb_bp vcmfb_lp biquad_slice
xs17 vdd vss vi_p vi_n bp_p bp_n lp_p lp_n therm17 vbn vcmfb_bp vcmfb_lp biquad_slice
xs18 vdd vss vi_p vi_n bp_p bp_n lp_p lp_n therm18 vbn vcmfb_bp vcmfb_lp biquad_slice
xs19 vdd vss vi_p vi_n bp_p bp_n lp_p lp_n therm19 vbn vcmfb_bp vcmfb_lp biquad_slice
xs20 vdd vss vi_p vi_n bp_p bp_n lp_p lp_n therm20 vbn vcmfb_bp vcmfb_lp biquad_slice
xs21 vdd vss vi_p vi_n bp_p bp_n lp_p lp_n therm21 vbn vcmfb_bp vcmfb_lp biquad_slice
xs22 vdd vss vi_p vi_n bp_p bp_n lp_p lp_n therm22 vbn vcmfb_bp vcmfb_lp biquad_slice
xs23 vdd vss vi_p vi_n bp_p bp_n lp_p lp_n therm23 vbn vcmfb_bp vcmfb_lp biquad_slice
xs24 vdd vss vi_p vi_n bp_p bp_n lp_p lp_n therm24 vbn vcmfb_bp vcmfb_lp biquad_slice
xs25 vdd vss vi_p vi_n bp_p bp_n lp_p lp_n therm25 vbn vcmfb_bp vcmfb_lp biquad_slice
xs26 vdd vss vi_p vi_n bp_p bp_n lp_p lp_n therm26 vbn vcmfb_bp vcmfb_lp biquad_slice
xs27 vdd vss vi_p vi_n bp_p bp_n lp_p lp_n therm27 vbn vcmfb_bp vcmfb_lp biquad_slice
xs28 vdd vss vi_p vi_n bp_p bp_n lp_p lp_n therm28 vbn vcmfb_bp vcmfb_lp biquad_slice
xs29 vdd vss vi_p vi_n bp_p bp_n lp_p lp_n therm29 vbn vcmfb_bp vcmfb_lp biquad_slice
xs30 vdd vss vi_p vi_n bp_p bp_n lp_p lp_n therm30 vbn vcmfb_bp vcmfb_lp biquad_slice

* integrating capacitors, C1/C2 near 0.5 for Q = 0.79 with equal degenerated units, whose output resistance damps little
* sized for margin on the top centre at slow_cold and the largest step at fast_hot
* a quarter of C1 is split to ground (xc5, xc6), which gives the bp common-mode loop its dominant pole at code 0
xc1 bp_p bp_n sky130_fd_pr__cap_mim_m3_1 w=18.12 l=18.12 m=1
xc5 bp_p vss sky130_fd_pr__cap_mim_m3_1 w=14.78 l=14.78 m=1
xc6 bp_n vss sky130_fd_pr__cap_mim_m3_1 w=14.78 l=14.78 m=1
* C2 is split to ground: its common-mode part is the dominant pole of the lp common-mode loop,
* whose loop gain is flat to 100 MHz at the top code without it
xc3 lp_p vss sky130_fd_pr__cap_mim_m3_1 w=41.65 l=41.65 m=1
xc4 lp_n vss sky130_fd_pr__cap_mim_m3_1 w=41.65 l=41.65 m=1

* estimated wire load of the node pairs, which run the length of the slice row
cw1 bp_p vss 20f
cw2 bp_n vss 20f
cw3 lp_p vss 20f
cw4 lp_n vss 20f
.ends biquad_array

.subckt biquad vdd vss vi_p vi_n bp_p bp_n vbn vcm
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15
+ therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30
xarray vdd vss vi_p vi_n bp_p bp_n lp_p lp_n vbn vcmfb_bp vcmfb_lp
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15
+ therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 biquad_array

* common-mode feedback, one loop for each integrating node pair
xcmbp vdd vss bp_p bp_n vcm vbn vcmfb_bp cmfb
xcmlp vdd vss lp_p lp_n vcm vbn vcmfb_lp cmfb
.ends biquad
