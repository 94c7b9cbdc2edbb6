v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p2 lab=vi_p}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=vi_n}
C {devices/ipin.sym} -400 160 0 0 {name=p4 lab=bp_p}
C {devices/ipin.sym} -400 200 0 0 {name=p5 lab=bp_n}
C {devices/ipin.sym} -400 240 0 0 {name=p6 lab=vatt_p}
C {devices/ipin.sym} -400 280 0 0 {name=p7 lab=vatt_n}
C {devices/ipin.sym} -400 320 0 0 {name=p8 lab=notch_on}
C {devices/ipin.sym} -400 360 0 0 {name=p9 lab=vcm}
C {devices/iopin.sym} -400 400 0 0 {name=p10 lab=isum}
C {devices/opin.sym} -400 440 0 0 {name=p11 lab=out_p}
C {devices/opin.sym} -400 480 0 0 {name=p12 lab=out_n}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 0 0 0 {name=R1 L=1.8 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l0 lab=vdd}
C {devices/lab_pin.sym} 0 30 0 0 {name=l1 lab=out_p}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vss}
T {348 Ohm at tt} -20 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 240 0 0 0 {name=R2 L=1.8 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 240 30 0 0 {name=l4 lab=out_n}
C {devices/lab_pin.sym} 220 0 0 0 {name=l5 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 0 0 0 {name=R6 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l6 lab=out_p}
C {devices/lab_pin.sym} 480 30 0 0 {name=l7 lab=ocm}
C {devices/lab_pin.sym} 460 0 0 0 {name=l8 lab=vss}
T {output common mode, 31 kOhm each, 1 % of the gain} 460 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 0 0 0 {name=R7 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l9 lab=out_n}
C {devices/lab_pin.sym} 720 30 0 0 {name=l10 lab=ocm}
C {devices/lab_pin.sym} 700 0 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M1 L=0.2 W=128 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l12 lab=out_n}
C {devices/lab_pin.sym} 20 230 0 0 {name=l13 lab=s1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l14 lab=vi_p}
C {devices/lab_pin.sym} 20 200 0 0 {name=l15 lab=vss}
T {moderate inversion, so 1/gm follows the poly sheet over corners} -20 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 200 0 0 {name=M2 L=0.2 W=128 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 260 170 0 0 {name=l16 lab=out_p}
C {devices/lab_pin.sym} 260 230 0 0 {name=l17 lab=s2}
C {devices/lab_pin.sym} 220 200 0 0 {name=l18 lab=vi_n}
C {devices/lab_pin.sym} 260 200 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 480 200 0 0 {name=R3 L=1.89 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 170 0 0 {name=l20 lab=s2}
C {devices/lab_pin.sym} 480 230 0 0 {name=l21 lab=s1}
C {devices/lab_pin.sym} 460 200 0 0 {name=l22 lab=vss}
T {same poly as R1, centres the notch-off gain in the passband limits over corners and crossings} 460 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=M3 L=0.5 W=48 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 170 0 0 {name=l23 lab=s1}
C {devices/lab_pin.sym} 740 230 0 0 {name=l24 lab=vss}
C {devices/lab_pin.sym} 700 200 0 0 {name=l25 lab=isum}
C {devices/lab_pin.sym} 740 200 0 0 {name=l26 lab=vss}
T {48 times the bias diode} 700 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 200 0 0 {name=M4 L=0.5 W=48 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 170 0 0 {name=l27 lab=s2}
C {devices/lab_pin.sym} 980 230 0 0 {name=l28 lab=vss}
C {devices/lab_pin.sym} 940 200 0 0 {name=l29 lab=isum}
C {devices/lab_pin.sym} 980 200 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=C11 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l31 lab=s1}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l32 lab=s2}
T {small zero on R3, so the vi path lags with the band-pass path} 1180 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 200 0 0 {name=C12 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 170 0 0 {name=l33 lab=s2}
C {devices/lab_pin.sym} 1440 230 0 0 {name=l34 lab=s1}
T {bottom plates one on each side} 1420 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=M5 L=0.15 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l35 lab=da}
C {devices/lab_pin.sym} 20 430 0 0 {name=l36 lab=sa}
C {devices/lab_pin.sym} -20 400 0 0 {name=l37 lab=bp_p}
C {devices/lab_pin.sym} 20 400 0 0 {name=l38 lab=vss}
T {band-pass pair, 0.78 mA a side at tt, gm/Id near 17} -20 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 400 0 0 {name=M6 L=0.15 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 260 370 0 0 {name=l39 lab=db}
C {devices/lab_pin.sym} 260 430 0 0 {name=l40 lab=sb}
C {devices/lab_pin.sym} 220 400 0 0 {name=l41 lab=bp_n}
C {devices/lab_pin.sym} 260 400 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 480 400 0 0 {name=R5 L=1.3 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 370 0 0 {name=l43 lab=sb}
C {devices/lab_pin.sym} 480 430 0 0 {name=l44 lab=sa}
C {devices/lab_pin.sym} 460 400 0 0 {name=l45 lab=vss}
T {146 Ohm, so gm times half of it is near 1} 460 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 400 0 0 {name=C13 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 370 0 0 {name=l46 lab=sa}
C {devices/lab_pin.sym} 720 430 0 0 {name=l47 lab=sb}
T {zero on R5, the two paths within 0.6 degrees up to 90 MHz} 700 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 400 0 0 {name=C14 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 370 0 0 {name=l48 lab=sb}
C {devices/lab_pin.sym} 960 430 0 0 {name=l49 lab=sa}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=M13 L=0.5 W=60 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l50 lab=sa}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l52 lab=isum}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l53 lab=vss}
T {split tails, 60 times the diode} 1180 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 400 0 0 {name=M18 L=0.5 W=60 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 370 0 0 {name=l54 lab=sb}
C {devices/lab_pin.sym} 1460 430 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l56 lab=isum}
C {devices/lab_pin.sym} 1460 400 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=M7 L=0.2 W=192 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l58 lab=out_p}
C {devices/lab_pin.sym} 20 630 0 0 {name=l59 lab=da}
C {devices/lab_pin.sym} -20 600 0 0 {name=l60 lab=gs}
C {devices/lab_pin.sym} 20 600 0 0 {name=l61 lab=vss}
T {signal share, about 3/4 of the pair current at vatt = 0} -20 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 600 0 0 {name=M8 L=0.2 W=192 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 260 570 0 0 {name=l62 lab=out_n}
C {devices/lab_pin.sym} 260 630 0 0 {name=l63 lab=db}
C {devices/lab_pin.sym} 220 600 0 0 {name=l64 lab=gs}
C {devices/lab_pin.sym} 260 600 0 0 {name=l65 lab=vss}
T {wide for a low Vgs, which leaves the band-pass pair its Vds} 220 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 600 0 0 {name=M9 L=0.5 W=64 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 570 0 0 {name=l66 lab=out_p}
C {devices/lab_pin.sym} 500 630 0 0 {name=l67 lab=da}
C {devices/lab_pin.sym} 460 600 0 0 {name=l68 lab=gd}
C {devices/lab_pin.sym} 500 600 0 0 {name=l69 lab=vss}
T {dump share, half to each output, so the loads carry the same current for any vatt} 460 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 600 0 0 {name=M10 L=0.5 W=64 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 570 0 0 {name=l70 lab=out_n}
C {devices/lab_pin.sym} 740 630 0 0 {name=l71 lab=da}
C {devices/lab_pin.sym} 700 600 0 0 {name=l72 lab=gd}
C {devices/lab_pin.sym} 740 600 0 0 {name=l73 lab=vss}
T {long, so the vi gain does not step when the notch is turned off} 700 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 600 0 0 {name=M25 L=0.5 W=64 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 570 0 0 {name=l74 lab=out_p}
C {devices/lab_pin.sym} 980 630 0 0 {name=l75 lab=db}
C {devices/lab_pin.sym} 940 600 0 0 {name=l76 lab=gd}
C {devices/lab_pin.sym} 980 600 0 0 {name=l77 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 600 0 0 {name=M26 L=0.5 W=64 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l78 lab=out_n}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l79 lab=db}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l80 lab=gd}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M27 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l82 lab=gs}
C {devices/lab_pin.sym} 20 830 0 0 {name=l83 lab=vsd}
C {devices/lab_pin.sym} -20 800 0 0 {name=l84 lab=gs}
C {devices/lab_pin.sym} 20 800 0 0 {name=l85 lab=vss}
T {steering gate levels} -20 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 800 0 0 {name=M28 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 770 0 0 {name=l86 lab=gd}
C {devices/lab_pin.sym} 260 830 0 0 {name=l87 lab=vsd}
C {devices/lab_pin.sym} 220 800 0 0 {name=l88 lab=gd}
C {devices/lab_pin.sym} 260 800 0 0 {name=l89 lab=vss}
T {narrow standard-Vt diodes over a wide LVT follower put gs about 0.27 V above the output, so the band-pass pair keeps 0.26 V of drain-source voltage on a hot 1.62 V supply} 220 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 800 0 0 {name=M29 L=0.15 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 770 0 0 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 500 830 0 0 {name=l91 lab=vsd}
C {devices/lab_pin.sym} 460 800 0 0 {name=l92 lab=ocm}
C {devices/lab_pin.sym} 500 800 0 0 {name=l93 lab=vss}
T {follows the output common mode} 460 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 800 0 0 {name=M30 L=0.5 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 770 0 0 {name=l94 lab=vsd}
C {devices/lab_pin.sym} 740 830 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 700 800 0 0 {name=l96 lab=isum}
C {devices/lab_pin.sym} 740 800 0 0 {name=l97 lab=vss}
T {follower sink} 700 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 800 0 0 {name=M31 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 770 0 0 {name=l98 lab=gs}
C {devices/lab_pin.sym} 980 830 0 0 {name=l99 lab=vsd}
C {devices/lab_pin.sym} 940 800 0 0 {name=l100 lab=notch_off}
C {devices/lab_pin.sym} 980 800 0 0 {name=l101 lab=vss}
T {notch off, shorts M27 so the signal share is cut} 940 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l102 lab=notch_off}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l104 lab=notch_on}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l105 lab=vss}
T {enable inverter} 1180 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 800 0 0 {name=M16 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 770 0 0 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 1460 830 0 0 {name=l107 lab=notch_off}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l108 lab=notch_on}
C {devices/lab_pin.sym} 1460 800 0 0 {name=l109 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=M11 L=0.15 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l110 lab=pa}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l111 lab=t2}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l112 lab=vatt_p}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l113 lab=vss}
T {gain control pair, wide for a low Vgs} -20 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 1000 0 0 {name=M12 L=0.15 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 260 970 0 0 {name=l114 lab=pb}
C {devices/lab_pin.sym} 260 1030 0 0 {name=l115 lab=t2b}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l116 lab=vatt_n}
C {devices/lab_pin.sym} 260 1000 0 0 {name=l117 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 1000 0 0 {name=R4 L=2.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 970 0 0 {name=l118 lab=t2b}
C {devices/lab_pin.sym} 480 1030 0 0 {name=l119 lab=t2}
C {devices/lab_pin.sym} 460 1000 0 0 {name=l120 lab=vss}
T {3.1 kOhm, gain near 1/V} 460 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1000 0 0 {name=M19 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 970 0 0 {name=l121 lab=t2}
C {devices/lab_pin.sym} 740 1030 0 0 {name=l122 lab=vss}
C {devices/lab_pin.sym} 700 1000 0 0 {name=l123 lab=isum}
C {devices/lab_pin.sym} 740 1000 0 0 {name=l124 lab=vss}
T {split tails, t2 sits 0.2 V above Vdsat at slow_cold} 700 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1000 0 0 {name=M20 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 970 0 0 {name=l125 lab=t2b}
C {devices/lab_pin.sym} 980 1030 0 0 {name=l126 lab=vss}
C {devices/lab_pin.sym} 940 1000 0 0 {name=l127 lab=isum}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1000 0 0 {name=M21 L=1 W=72 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l130 lab=pa}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l131 lab=pa}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l132 lab=vdd}
T {wide, so the pair keeps its Vds with vatt high on a hot 1.62 V supply} 1180 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 1000 0 0 {name=M22 L=1 W=72 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1460 970 0 0 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 1460 1030 0 0 {name=l134 lab=pb}
C {devices/lab_pin.sym} 1420 1000 0 0 {name=l135 lab=pb}
C {devices/lab_pin.sym} 1460 1000 0 0 {name=l136 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 1000 0 0 {name=M23 L=1 W=36 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1700 970 0 0 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 1700 1030 0 0 {name=l138 lab=gd}
C {devices/lab_pin.sym} 1660 1000 0 0 {name=l139 lab=pb}
C {devices/lab_pin.sym} 1700 1000 0 0 {name=l140 lab=vdd}
T {half of M12 into the dump diode} 1660 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 1000 0 0 {name=M24 L=1 W=36 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1940 970 0 0 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 1940 1030 0 0 {name=l142 lab=gs}
C {devices/lab_pin.sym} 1900 1000 0 0 {name=l143 lab=pa}
C {devices/lab_pin.sym} 1940 1000 0 0 {name=l144 lab=vdd}
T {half of M11 into the signal diode} 1900 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M14 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l145 lab=isum}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l146 lab=vss}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l147 lab=isum}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l148 lab=vss}
T {bias diode, about 13 uA at tt} -20 1245 0 0 0.2 0.2 {}
C {devices/capa.sym} 240 1200 0 0 {name=C1 value=5f m=1}
C {devices/lab_pin.sym} 240 1170 0 0 {name=l149 lab=sa}
C {devices/lab_pin.sym} 240 1230 0 0 {name=l150 lab=vss}
T {estimated wire load} 220 1245 0 0 0.2 0.2 {}
C {devices/capa.sym} 480 1200 0 0 {name=C2 value=5f m=1}
C {devices/lab_pin.sym} 480 1170 0 0 {name=l151 lab=sb}
C {devices/lab_pin.sym} 480 1230 0 0 {name=l152 lab=vss}
C {devices/capa.sym} 720 1200 0 0 {name=C3 value=5f m=1}
C {devices/lab_pin.sym} 720 1170 0 0 {name=l153 lab=da}
C {devices/lab_pin.sym} 720 1230 0 0 {name=l154 lab=vss}
C {devices/capa.sym} 960 1200 0 0 {name=C4 value=5f m=1}
C {devices/lab_pin.sym} 960 1170 0 0 {name=l155 lab=db}
C {devices/lab_pin.sym} 960 1230 0 0 {name=l156 lab=vss}
C {devices/capa.sym} 1200 1200 0 0 {name=C5 value=5f m=1}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=l157 lab=gs}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=l158 lab=vss}
C {devices/capa.sym} 1440 1200 0 0 {name=C6 value=5f m=1}
C {devices/lab_pin.sym} 1440 1170 0 0 {name=l159 lab=gd}
C {devices/lab_pin.sym} 1440 1230 0 0 {name=l160 lab=vss}
C {devices/capa.sym} 1680 1200 0 0 {name=C7 value=5f m=1}
C {devices/lab_pin.sym} 1680 1170 0 0 {name=l161 lab=vsd}
C {devices/lab_pin.sym} 1680 1230 0 0 {name=l162 lab=vss}
C {devices/capa.sym} 1920 1200 0 0 {name=C8 value=5f m=1}
C {devices/lab_pin.sym} 1920 1170 0 0 {name=l163 lab=t2}
C {devices/lab_pin.sym} 1920 1230 0 0 {name=l164 lab=vss}
C {devices/capa.sym} 2160 1200 0 0 {name=C9 value=5f m=1}
C {devices/lab_pin.sym} 2160 1170 0 0 {name=l165 lab=t2b}
C {devices/lab_pin.sym} 2160 1230 0 0 {name=l166 lab=vss}
C {devices/capa.sym} 2400 1200 0 0 {name=C10 value=5f m=1}
C {devices/lab_pin.sym} 2400 1170 0 0 {name=l167 lab=pa}
C {devices/lab_pin.sym} 2400 1230 0 0 {name=l168 lab=vss}
C {devices/capa.sym} 2640 1200 0 0 {name=C15 value=5f m=1}
C {devices/lab_pin.sym} 2640 1170 0 0 {name=l169 lab=pb}
C {devices/lab_pin.sym} 2640 1230 0 0 {name=l170 lab=vss}
C {devices/capa.sym} 2880 1200 0 0 {name=C16 value=5f m=1}
C {devices/lab_pin.sym} 2880 1170 0 0 {name=l171 lab=s1}
C {devices/lab_pin.sym} 2880 1230 0 0 {name=l172 lab=vss}
C {devices/capa.sym} 3120 1200 0 0 {name=C17 value=5f m=1}
C {devices/lab_pin.sym} 3120 1170 0 0 {name=l173 lab=s2}
C {devices/lab_pin.sym} 3120 1230 0 0 {name=l174 lab=vss}
