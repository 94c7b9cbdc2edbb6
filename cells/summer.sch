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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M1 L=0.2 W=128 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l6 lab=out_n}
C {devices/lab_pin.sym} 20 230 0 0 {name=l7 lab=s1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l8 lab=vi_p}
C {devices/lab_pin.sym} 20 200 0 0 {name=l9 lab=vss}
T {moderate inversion, so 1/gm follows the poly sheet over corners} -20 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 200 0 0 {name=M2 L=0.2 W=128 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 260 170 0 0 {name=l10 lab=out_p}
C {devices/lab_pin.sym} 260 230 0 0 {name=l11 lab=s2}
C {devices/lab_pin.sym} 220 200 0 0 {name=l12 lab=vi_n}
C {devices/lab_pin.sym} 260 200 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 480 200 0 0 {name=R3 L=2.12 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 170 0 0 {name=l14 lab=s2}
C {devices/lab_pin.sym} 480 230 0 0 {name=l15 lab=s1}
C {devices/lab_pin.sym} 460 200 0 0 {name=l16 lab=vss}
T {same poly as R1, centres the passband in its limits} 460 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=M3 L=0.5 W=48 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 170 0 0 {name=l17 lab=s1}
C {devices/lab_pin.sym} 740 230 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 700 200 0 0 {name=l19 lab=isum}
C {devices/lab_pin.sym} 740 200 0 0 {name=l20 lab=vss}
T {48 times the bias diode} 700 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 200 0 0 {name=M4 L=0.5 W=48 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 170 0 0 {name=l21 lab=s2}
C {devices/lab_pin.sym} 980 230 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 940 200 0 0 {name=l23 lab=isum}
C {devices/lab_pin.sym} 980 200 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=C11 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l25 lab=s1}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l26 lab=s2}
T {small zero on R3, so the vi path lags with the band-pass path} 1180 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 200 0 0 {name=C12 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 170 0 0 {name=l27 lab=s2}
C {devices/lab_pin.sym} 1440 230 0 0 {name=l28 lab=s1}
T {bottom plates one on each side} 1420 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=M5 L=0.15 W=26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l29 lab=out_p}
C {devices/lab_pin.sym} 20 430 0 0 {name=l30 lab=sa}
C {devices/lab_pin.sym} -20 400 0 0 {name=l31 lab=bp_p}
C {devices/lab_pin.sym} 20 400 0 0 {name=l32 lab=vss}
T {subtracts the band-pass copy} -20 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 400 0 0 {name=M6 L=0.15 W=26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 260 370 0 0 {name=l33 lab=out_n}
C {devices/lab_pin.sym} 260 430 0 0 {name=l34 lab=sa}
C {devices/lab_pin.sym} 220 400 0 0 {name=l35 lab=bp_n}
C {devices/lab_pin.sym} 260 400 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 400 0 0 {name=M7 L=0.5 W=50 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 370 0 0 {name=l37 lab=out_p}
C {devices/lab_pin.sym} 500 430 0 0 {name=l38 lab=sd}
C {devices/lab_pin.sym} 460 400 0 0 {name=l39 lab=vcm}
C {devices/lab_pin.sym} 500 400 0 0 {name=l40 lab=vss}
T {long, so its output conductance leaves RL alone} 460 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 400 0 0 {name=M8 L=0.5 W=50 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 370 0 0 {name=l41 lab=out_n}
C {devices/lab_pin.sym} 740 430 0 0 {name=l42 lab=sd}
C {devices/lab_pin.sym} 700 400 0 0 {name=l43 lab=vcm}
C {devices/lab_pin.sym} 740 400 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 400 0 0 {name=M13 L=0.5 W=75 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 370 0 0 {name=l45 lab=xa}
C {devices/lab_pin.sym} 980 430 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 940 400 0 0 {name=l47 lab=isum}
C {devices/lab_pin.sym} 980 400 0 0 {name=l48 lab=vss}
T {band-pass sink, 75 times the diode, centres vatt at 100 mV} 940 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=M18 L=0.5 W=75 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l49 lab=sd}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l51 lab=isum}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l52 lab=vss}
T {dummy sink} 1180 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M9 L=0.15 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l53 lab=sa}
C {devices/lab_pin.sym} 20 630 0 0 {name=l54 lab=xa}
C {devices/lab_pin.sym} -20 600 0 0 {name=l55 lab=notch_on}
C {devices/lab_pin.sym} 20 600 0 0 {name=l56 lab=vss}
T {notch enable} -20 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 600 0 0 {name=M10 L=0.15 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 570 0 0 {name=l57 lab=sd}
C {devices/lab_pin.sym} 260 630 0 0 {name=l58 lab=xa}
C {devices/lab_pin.sym} 220 600 0 0 {name=l59 lab=notch_off}
C {devices/lab_pin.sym} 260 600 0 0 {name=l60 lab=vss}
T {notch off, all to the dummy} 220 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 600 0 0 {name=M25 L=0.15 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 570 0 0 {name=l61 lab=ib}
C {devices/lab_pin.sym} 500 630 0 0 {name=l62 lab=sa}
C {devices/lab_pin.sym} 460 600 0 0 {name=l63 lab=notch_off}
C {devices/lab_pin.sym} 500 600 0 0 {name=l64 lab=ib}
T {steered current with the notch on; wide, body on its source, so ib sits low and M23 stays saturated at slow_cold} 460 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 600 0 0 {name=M26 L=0.15 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 570 0 0 {name=l65 lab=ib}
C {devices/lab_pin.sym} 740 630 0 0 {name=l66 lab=sd}
C {devices/lab_pin.sym} 700 600 0 0 {name=l67 lab=notch_on}
C {devices/lab_pin.sym} 740 600 0 0 {name=l68 lab=ib}
C {sky130_fd_pr/nfet_01v8.sym} 960 600 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 570 0 0 {name=l69 lab=notch_off}
C {devices/lab_pin.sym} 980 630 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 940 600 0 0 {name=l71 lab=notch_on}
C {devices/lab_pin.sym} 980 600 0 0 {name=l72 lab=vss}
T {enable inverter} 940 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=M16 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l74 lab=notch_off}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l75 lab=notch_on}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=M11 L=0.15 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l77 lab=pa}
C {devices/lab_pin.sym} 20 830 0 0 {name=l78 lab=t2}
C {devices/lab_pin.sym} -20 800 0 0 {name=l79 lab=vatt_p}
C {devices/lab_pin.sym} 20 800 0 0 {name=l80 lab=vss}
T {gain control pair, wide for a low Vgs} -20 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 800 0 0 {name=M12 L=0.15 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 260 770 0 0 {name=l81 lab=pb}
C {devices/lab_pin.sym} 260 830 0 0 {name=l82 lab=t2b}
C {devices/lab_pin.sym} 220 800 0 0 {name=l83 lab=vatt_n}
C {devices/lab_pin.sym} 260 800 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 800 0 0 {name=R4 L=2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 770 0 0 {name=l85 lab=t2b}
C {devices/lab_pin.sym} 480 830 0 0 {name=l86 lab=t2}
C {devices/lab_pin.sym} 460 800 0 0 {name=l87 lab=vss}
T {2.2 kOhm, Kg near 1/V} 460 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 800 0 0 {name=M19 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 770 0 0 {name=l88 lab=t2}
C {devices/lab_pin.sym} 740 830 0 0 {name=l89 lab=vss}
C {devices/lab_pin.sym} 700 800 0 0 {name=l90 lab=isum}
C {devices/lab_pin.sym} 740 800 0 0 {name=l91 lab=vss}
T {split tails, t2 sits 0.2 V above Vdsat at slow_cold} 700 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 800 0 0 {name=M20 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 770 0 0 {name=l92 lab=t2b}
C {devices/lab_pin.sym} 980 830 0 0 {name=l93 lab=vss}
C {devices/lab_pin.sym} 940 800 0 0 {name=l94 lab=isum}
C {devices/lab_pin.sym} 980 800 0 0 {name=l95 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 800 0 0 {name=M21 L=1 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l96 lab=vdd}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l97 lab=pa}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l98 lab=pa}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l99 lab=vdd}
T {keeps the pair's drains near vdd} 1180 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 800 0 0 {name=M22 L=1 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1460 770 0 0 {name=l100 lab=vdd}
C {devices/lab_pin.sym} 1460 830 0 0 {name=l101 lab=pb}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l102 lab=pb}
C {devices/lab_pin.sym} 1460 800 0 0 {name=l103 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 800 0 0 {name=M23 L=1 W=96 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1700 770 0 0 {name=l104 lab=vdd}
C {devices/lab_pin.sym} 1700 830 0 0 {name=l105 lab=ib}
C {devices/lab_pin.sym} 1660 800 0 0 {name=l106 lab=pb}
C {devices/lab_pin.sym} 1700 800 0 0 {name=l107 lab=vdd}
T {band-pass current is the sink less four times M12} 1660 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 800 0 0 {name=M24 L=1 W=96 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1940 770 0 0 {name=l108 lab=vdd}
C {devices/lab_pin.sym} 1940 830 0 0 {name=l109 lab=sd}
C {devices/lab_pin.sym} 1900 800 0 0 {name=l110 lab=pa}
C {devices/lab_pin.sym} 1940 800 0 0 {name=l111 lab=vdd}
T {dummy current is its sink less four times M11} 1900 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M14 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l112 lab=isum}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l113 lab=vss}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l114 lab=isum}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l115 lab=vss}
T {bias diode, about 13 uA at tt} -20 1045 0 0 0.2 0.2 {}
C {devices/capa.sym} 240 1000 0 0 {name=C1 value=5f m=1}
C {devices/lab_pin.sym} 240 970 0 0 {name=l116 lab=sa}
C {devices/lab_pin.sym} 240 1030 0 0 {name=l117 lab=vss}
T {estimated wire load} 220 1045 0 0 0.2 0.2 {}
C {devices/capa.sym} 480 1000 0 0 {name=C2 value=5f m=1}
C {devices/lab_pin.sym} 480 970 0 0 {name=l118 lab=sd}
C {devices/lab_pin.sym} 480 1030 0 0 {name=l119 lab=vss}
T {estimated wire load} 460 1045 0 0 0.2 0.2 {}
C {devices/capa.sym} 720 1000 0 0 {name=C3 value=5f m=1}
C {devices/lab_pin.sym} 720 970 0 0 {name=l120 lab=xa}
C {devices/lab_pin.sym} 720 1030 0 0 {name=l121 lab=vss}
T {estimated wire load} 700 1045 0 0 0.2 0.2 {}
C {devices/capa.sym} 960 1000 0 0 {name=C4 value=5f m=1}
C {devices/lab_pin.sym} 960 970 0 0 {name=l122 lab=t2}
C {devices/lab_pin.sym} 960 1030 0 0 {name=l123 lab=vss}
T {estimated wire load} 940 1045 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 1000 0 0 {name=C5 value=5f m=1}
C {devices/lab_pin.sym} 1200 970 0 0 {name=l124 lab=s1}
C {devices/lab_pin.sym} 1200 1030 0 0 {name=l125 lab=vss}
T {estimated wire load} 1180 1045 0 0 0.2 0.2 {}
C {devices/capa.sym} 1440 1000 0 0 {name=C6 value=5f m=1}
C {devices/lab_pin.sym} 1440 970 0 0 {name=l126 lab=s2}
C {devices/lab_pin.sym} 1440 1030 0 0 {name=l127 lab=vss}
T {estimated wire load} 1420 1045 0 0 0.2 0.2 {}
C {devices/capa.sym} 1680 1000 0 0 {name=C7 value=5f m=1}
C {devices/lab_pin.sym} 1680 970 0 0 {name=l128 lab=t2b}
C {devices/lab_pin.sym} 1680 1030 0 0 {name=l129 lab=vss}
T {estimated wire load} 1660 1045 0 0 0.2 0.2 {}
C {devices/capa.sym} 1920 1000 0 0 {name=C8 value=5f m=1}
C {devices/lab_pin.sym} 1920 970 0 0 {name=l130 lab=pa}
C {devices/lab_pin.sym} 1920 1030 0 0 {name=l131 lab=vss}
T {estimated wire load} 1900 1045 0 0 0.2 0.2 {}
C {devices/capa.sym} 2160 1000 0 0 {name=C9 value=5f m=1}
C {devices/lab_pin.sym} 2160 970 0 0 {name=l132 lab=pb}
C {devices/lab_pin.sym} 2160 1030 0 0 {name=l133 lab=vss}
T {estimated wire load} 2140 1045 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 1000 0 0 {name=C10 value=5f m=1}
C {devices/lab_pin.sym} 2400 970 0 0 {name=l134 lab=ib}
C {devices/lab_pin.sym} 2400 1030 0 0 {name=l135 lab=vss}
T {estimated wire load} 2380 1045 0 0 0.2 0.2 {}
