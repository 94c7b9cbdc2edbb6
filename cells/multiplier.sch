v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p1 lab=vss}
C {iopin.sym} -400 -340 0 0 {name=p2 lab=ibias}
C {ipin.sym} -400 -310 0 0 {name=p3 lab=bp_p}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=bp_n}
C {ipin.sym} -400 -250 0 0 {name=p5 lab=out_p}
C {ipin.sym} -400 -220 0 0 {name=p6 lab=out_n}
C {ipin.sym} -400 -190 0 0 {name=p7 lab=vatt_cm}
C {ipin.sym} -400 -160 0 0 {name=p8 lab=cal_zero}
C {ipin.sym} -400 -130 0 0 {name=p9 lab=lms_hold}
C {opin.sym} -250 -100 0 1 {name=p10 lab=iout_p}
C {opin.sym} -250 -70 0 1 {name=p11 lab=iout_n}
C {iopin.sym} -400 -40 0 0 {name=p12 lab=dump}
C {opin.sym} -250 -10 0 1 {name=p13 lab=iref}
T {bias} -60 -150 0 0 0.4 0.4 {}
T {ibias diode, 10 uA at vgs near 0.65 V} 110 20 0 0 0.18 0.18 {}
T {10 uA into MB2, same size as MB0} 630 20 0 0 0.18 0.18 {}
T {tail mirror diode, 1:3.6 to MT} 1150 20 0 0 0.18 0.18 {}
T {gate bias string, taps in proportion to vdd} -60 150 0 0 0.4 0.4 {}
T {600 kohm string, 3 uA at 1.8 V} 110 320 0 0 0.18 0.18 {}
T {t1: bp pair common mode, 0.34 vdd} 630 320 0 0 0.18 0.18 {}
T {t1hi - t1lo: replica V1, 65 mV at 1.8 V with the end resistance, small so the pair stays linear at any bias} 1150 320 0 0 0.18 0.18 {}
T {t2: quad common mode, 0.52 vdd} 2190 320 0 0 0.18 0.18 {}
T {t2hi - t2lo: replica V2, 30 mV at 1.8 V} 110 560 0 0 0.18 0.18 {}
T {0.5 pF decoupling} 1150 560 0 0 0.18 0.18 {}
T {0.5 pF decoupling} 1670 560 0 0 0.18 0.18 {}
T {cascode gates sit at vatt_cm, so the output room follows the integrator common mode} 2190 560 0 0 0.18 0.18 {}
T {0.5 pF, no current is drawn from vatt_cm} 110 800 0 0 0.18 0.18 {}
T {0.2 pF decoupling of a replica input} 630 800 0 0 0.18 0.18 {}
T {0.2 pF decoupling of a replica input} 1150 800 0 0 0.18 0.18 {}
T {0.2 pF decoupling of a replica input} 1670 800 0 0 0.18 0.18 {}
T {0.2 pF decoupling of a replica input} 2190 800 0 0 0.18 0.18 {}
T {input coupling and cal_zero} -60 930 0 0 0.4 0.4 {}
T {1 pF with 230 kohm and the gate load: 0.64 MHz corner} 110 1100 0 0 0.18 0.18 {}
T {gate bias, 230 um of 0.35 um poly} 2190 1100 0 0 0.18 0.18 {}
T {MZ5 and MZ6: inverter for the pmos halves} 1670 1340 0 0 0.18 0.18 {}
T {low-vt transmission gates near 100 ohm at 1.62 V, so the leaked tone product stays under 5 mV2 up to 90 MHz} 110 1580 0 0 0.18 0.18 {}
T {pmos halves, 40 um for the overdrive left at 1.62 V} 630 1580 0 0 0.18 0.18 {}
T {wider, both halves have little overdrive at the 0.85 V quad common mode} 1150 1580 0 0 0.18 0.18 {}
T {bp pair, folded into the quad tails} -60 1710 0 0 0.4 0.4 {}
T {36 uA, own well with the pair} 110 1880 0 0 0.18 0.18 {}
T {wide for gm, K falls 10 % at 100 mV} 630 1880 0 0 0.18 0.18 {}
T {its offset only meets the quad offset} 1150 1880 0 0 0.18 0.18 {}
T {25 uA, low vdsat for the fold node} 1670 1880 0 0 0.18 0.18 {}
T {leaves 7 uA for each quad tail} 2190 1880 0 0 0.18 0.18 {}
T {quad} -60 2010 0 0 0.4 0.4 {}
T {MQ1 to MQ4: moderate inversion at 3.5 uA for gain, 20 um2 for the quad offset, which is most of the untrimmed offset} 110 2180 0 0 0.18 0.18 {}
T {bleed, so the output nodes carry a small share of the quad current} -60 2310 0 0 0.4 0.4 {}
T {5 uA} 110 2480 0 0 0.18 0.18 {}
T {0.35 V of degeneration, the bleed matches to 0.4 %} 630 2480 0 0 0.18 0.18 {}
T {diode of the bleed mirror, low vt for room at 1.62 V} 1150 2480 0 0 0.18 0.18 {}
T {RBL0 to RBL2: 70 um each} 1670 2480 0 0 0.18 0.18 {}
T {its mismatch to MBL2 is untrimmed offset} 2190 2480 0 0 0.18 0.18 {}
T {output cascodes, then switches that steer to the dump node while held} -60 2850 0 0 0.4 0.4 {}
T {MC1 and MC2: 64 um2 for a gain near 270, so 200 Mohm at the output} 110 3020 0 0 0.18 0.18 {}
T {MH1 and MH2: lms_hold inverter} 1150 3020 0 0 0.18 0.18 {}
T {MW1 to MW4: small low-vt switches, their channel charge barely moves vatt} 2190 3020 0 0 0.18 0.18 {}
T {dump sits near vatt, so the cascode drains do not move} 630 3260 0 0 0.18 0.18 {}
T {gain replica with fixed inputs, the trim reference} -60 3390 0 0 0.4 0.4 {}
T {same devices and bias as the signal core} 110 3560 0 0 0.18 0.18 {}
T {copies of the signal devices, inputs from the string} 630 3560 0 0 0.18 0.18 {}
T {no bleed here, the product current is taken as a difference} 110 3800 0 0 0.18 0.18 {}
T {large, its mismatch is a share of the 7 uA quad current} 630 4040 0 0 0.18 0.18 {}
T {takes I_B from I_A at ya} 1150 4040 0 0 0.18 0.18 {}
T {carries the product current of the replica} 1670 4040 0 0 0.18 0.18 {}
T {1:1 into the trim DAC} 2190 4040 0 0 0.18 0.18 {}
T {wire load estimates} -60 4170 0 0 0.4 0.4 {}
T {estimate, 5 fF} 110 4340 0 0 0.18 0.18 {}
T {estimate, 5 fF} 630 4340 0 0 0.18 0.18 {}
T {estimate, 5 fF} 1150 4340 0 0 0.18 0.18 {}
T {estimate, 5 fF} 1670 4340 0 0 0.18 0.18 {}
T {estimate, 5 fF} 2190 4340 0 0 0.18 0.18 {}
T {estimate, 3 fF} 110 4580 0 0 0.18 0.18 {}
T {estimate, 3 fF} 630 4580 0 0 0.18 0.18 {}
T {estimate, 3 fF} 1150 4580 0 0 0.18 0.18 {}
T {estimate, 3 fF} 1670 4580 0 0 0.18 0.18 {}
T {estimate, 3 fF} 2190 4580 0 0 0.18 0.18 {}
T {estimate, 3 fF} 110 4820 0 0 0.18 0.18 {}
T {estimate, 3 fF} 630 4820 0 0 0.18 0.18 {}
T {estimate, 3 fF} 1150 4820 0 0 0.18 0.18 {}
T {estimate, 3 fF} 1670 4820 0 0 0.18 0.18 {}
T {estimate, 3 fF} 2190 4820 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MB0
W=10
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 60 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 90 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 60 0 0 {name=MB1
W=10
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 30 0 1 {name=l6 sig_type=std_logic lab=pb}
C {lab_pin.sym} 500 60 0 0 {name=l7 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 540 90 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 60 0 1 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 60 0 0 {name=MB2
W=48
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1060 30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 90 0 1 {name=l12 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1020 60 0 0 {name=l13 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1060 60 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 360 0 0 {name=RS1
L=194
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 330 0 1 {name=l16 sig_type=std_logic lab=t1lo}
C {lab_pin.sym} 0 390 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 360 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 360 0 0 {name=RS2
L=10
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 520 330 0 1 {name=l20 sig_type=std_logic lab=t1}
C {lab_pin.sym} 520 390 0 1 {name=l21 sig_type=std_logic lab=t1lo}
C {lab_pin.sym} 500 360 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 360 0 0 {name=RS3
L=10
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1040 330 0 1 {name=l24 sig_type=std_logic lab=t1hi}
C {lab_pin.sym} 1040 390 0 1 {name=l25 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1020 360 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 360 0 0 {name=RS4
L=94
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1560 330 0 1 {name=l28 sig_type=std_logic lab=t2lo}
C {lab_pin.sym} 1560 390 0 1 {name=l29 sig_type=std_logic lab=t1hi}
C {lab_pin.sym} 1540 360 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2080 360 0 0 {name=RS5
L=4
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2080 330 0 1 {name=l32 sig_type=std_logic lab=t2}
C {lab_pin.sym} 2080 390 0 1 {name=l33 sig_type=std_logic lab=t2lo}
C {lab_pin.sym} 2060 360 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 600 0 0 {name=RS6
L=4
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 570 0 1 {name=l36 sig_type=std_logic lab=t2hi}
C {lab_pin.sym} 0 630 0 1 {name=l37 sig_type=std_logic lab=t2}
C {lab_pin.sym} -20 600 0 0 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 600 0 0 {name=RS7
L=284
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 520 570 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 630 0 1 {name=l41 sig_type=std_logic lab=t2hi}
C {lab_pin.sym} 500 600 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 600 0 0 {name=CD1 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 570 0 1 {name=l44 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1040 630 0 1 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 600 0 0 {name=CD2 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 570 0 1 {name=l47 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1560 630 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2080 600 0 0 {name=RF1
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2080 570 0 1 {name=l50 sig_type=std_logic lab=vatt_cm}
C {lab_pin.sym} 2080 630 0 1 {name=l51 sig_type=std_logic lab=vcg}
C {lab_pin.sym} 2060 600 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 840 0 0 {name=CD3 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 810 0 1 {name=l54 sig_type=std_logic lab=vcg}
C {lab_pin.sym} 0 870 0 1 {name=l55 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 840 0 0 {name=CD4 model=cap_mim_m3_1 W=9.8 L=9.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 810 0 1 {name=l57 sig_type=std_logic lab=t1lo}
C {lab_pin.sym} 520 870 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 840 0 0 {name=CD5 model=cap_mim_m3_1 W=9.8 L=9.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 810 0 1 {name=l60 sig_type=std_logic lab=t1hi}
C {lab_pin.sym} 1040 870 0 1 {name=l61 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 840 0 0 {name=CD6 model=cap_mim_m3_1 W=9.8 L=9.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 810 0 1 {name=l63 sig_type=std_logic lab=t2lo}
C {lab_pin.sym} 1560 870 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 840 0 0 {name=CD7 model=cap_mim_m3_1 W=9.8 L=9.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 2080 810 0 1 {name=l66 sig_type=std_logic lab=t2hi}
C {lab_pin.sym} 2080 870 0 1 {name=l67 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1140 0 0 {name=CC1 model=cap_mim_m3_1 W=22.3 L=22.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1110 0 1 {name=l69 sig_type=std_logic lab=bp_p}
C {lab_pin.sym} 0 1170 0 1 {name=l70 sig_type=std_logic lab=gbp_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1140 0 0 {name=CC2 model=cap_mim_m3_1 W=22.3 L=22.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 1110 0 1 {name=l72 sig_type=std_logic lab=bp_n}
C {lab_pin.sym} 520 1170 0 1 {name=l73 sig_type=std_logic lab=gbp_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1140 0 0 {name=CC3 model=cap_mim_m3_1 W=22.3 L=22.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 1110 0 1 {name=l75 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1040 1170 0 1 {name=l76 sig_type=std_logic lab=go_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 1140 0 0 {name=CC4 model=cap_mim_m3_1 W=22.3 L=22.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 1110 0 1 {name=l78 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1560 1170 0 1 {name=l79 sig_type=std_logic lab=go_n}
C {sky130_fd_pr/res_high_po_0p35.sym} 2080 1140 0 0 {name=RB1
L=230
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2080 1110 0 1 {name=l81 sig_type=std_logic lab=gbp_p}
C {lab_pin.sym} 2080 1170 0 1 {name=l82 sig_type=std_logic lab=t1}
C {lab_pin.sym} 2060 1140 0 0 {name=l83 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1380 0 0 {name=RB2
L=230
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1350 0 1 {name=l85 sig_type=std_logic lab=gbp_n}
C {lab_pin.sym} 0 1410 0 1 {name=l86 sig_type=std_logic lab=t1}
C {lab_pin.sym} -20 1380 0 0 {name=l87 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 1380 0 0 {name=RB3
L=230
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 520 1350 0 1 {name=l89 sig_type=std_logic lab=go_p}
C {lab_pin.sym} 520 1410 0 1 {name=l90 sig_type=std_logic lab=t2}
C {lab_pin.sym} 500 1380 0 0 {name=l91 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 1380 0 0 {name=RB4
L=230
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1040 1350 0 1 {name=l93 sig_type=std_logic lab=go_n}
C {lab_pin.sym} 1040 1410 0 1 {name=l94 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1020 1380 0 0 {name=l95 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1380 0 0 {name=MZ5
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1580 1350 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 1410 0 1 {name=l98 sig_type=std_logic lab=calb}
C {lab_pin.sym} 1540 1380 0 0 {name=l99 sig_type=std_logic lab=cal_zero}
C {lab_pin.sym} 1580 1380 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1380 0 0 {name=MZ6
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2100 1350 0 1 {name=l102 sig_type=std_logic lab=calb}
C {lab_pin.sym} 2060 1380 0 0 {name=l103 sig_type=std_logic lab=cal_zero}
C {lab_pin.sym} 2100 1410 0 1 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 1380 0 1 {name=l105 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1620 0 0 {name=MZ1
W=16
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 1590 0 1 {name=l107 sig_type=std_logic lab=gbp_p}
C {lab_pin.sym} -20 1620 0 0 {name=l108 sig_type=std_logic lab=cal_zero}
C {lab_pin.sym} 20 1650 0 1 {name=l109 sig_type=std_logic lab=gbp_n}
C {lab_pin.sym} 20 1620 0 1 {name=l110 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1620 0 0 {name=MZ2
W=40
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 540 1590 0 1 {name=l112 sig_type=std_logic lab=gbp_n}
C {lab_pin.sym} 540 1650 0 1 {name=l113 sig_type=std_logic lab=gbp_p}
C {lab_pin.sym} 500 1620 0 0 {name=l114 sig_type=std_logic lab=calb}
C {lab_pin.sym} 540 1620 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1620 0 0 {name=MZ3
W=40
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1060 1590 0 1 {name=l117 sig_type=std_logic lab=go_p}
C {lab_pin.sym} 1020 1620 0 0 {name=l118 sig_type=std_logic lab=cal_zero}
C {lab_pin.sym} 1060 1650 0 1 {name=l119 sig_type=std_logic lab=go_n}
C {lab_pin.sym} 1060 1620 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 1620 0 0 {name=MZ4
W=40
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1580 1590 0 1 {name=l122 sig_type=std_logic lab=go_n}
C {lab_pin.sym} 1580 1650 0 1 {name=l123 sig_type=std_logic lab=go_p}
C {lab_pin.sym} 1540 1620 0 0 {name=l124 sig_type=std_logic lab=calb}
C {lab_pin.sym} 1580 1620 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1920 0 0 {name=MT
W=173
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 1890 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1950 0 1 {name=l128 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 1920 0 0 {name=l129 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 1920 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1920 0 0 {name=MP1
W=24
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 540 1890 0 1 {name=l132 sig_type=std_logic lab=tail}
C {lab_pin.sym} 540 1950 0 1 {name=l133 sig_type=std_logic lab=z1}
C {lab_pin.sym} 500 1920 0 0 {name=l134 sig_type=std_logic lab=gbp_p}
C {lab_pin.sym} 540 1920 0 1 {name=l135 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1920 0 0 {name=MP2
W=24
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1060 1890 0 1 {name=l137 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1060 1950 0 1 {name=l138 sig_type=std_logic lab=z2}
C {lab_pin.sym} 1020 1920 0 0 {name=l139 sig_type=std_logic lab=gbp_n}
C {lab_pin.sym} 1060 1920 0 1 {name=l140 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1920 0 0 {name=MS1
W=26.1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1580 1890 0 1 {name=l142 sig_type=std_logic lab=z1}
C {lab_pin.sym} 1540 1920 0 0 {name=l143 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1580 1950 0 1 {name=l144 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1920 0 1 {name=l145 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1920 0 0 {name=MS2
W=26.1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2100 1890 0 1 {name=l147 sig_type=std_logic lab=z2}
C {lab_pin.sym} 2060 1920 0 0 {name=l148 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2100 1950 0 1 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 1920 0 1 {name=l150 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2220 0 0 {name=MQ1
W=20
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 2190 0 1 {name=l152 sig_type=std_logic lab=xa}
C {lab_pin.sym} -20 2220 0 0 {name=l153 sig_type=std_logic lab=go_p}
C {lab_pin.sym} 20 2250 0 1 {name=l154 sig_type=std_logic lab=z1}
C {lab_pin.sym} 20 2220 0 1 {name=l155 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 2220 0 0 {name=MQ2
W=20
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 2190 0 1 {name=l157 sig_type=std_logic lab=xb}
C {lab_pin.sym} 500 2220 0 0 {name=l158 sig_type=std_logic lab=go_n}
C {lab_pin.sym} 540 2250 0 1 {name=l159 sig_type=std_logic lab=z1}
C {lab_pin.sym} 540 2220 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2220 0 0 {name=MQ3
W=20
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 2190 0 1 {name=l162 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1020 2220 0 0 {name=l163 sig_type=std_logic lab=go_p}
C {lab_pin.sym} 1060 2250 0 1 {name=l164 sig_type=std_logic lab=z2}
C {lab_pin.sym} 1060 2220 0 1 {name=l165 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 2220 0 0 {name=MQ4
W=20
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1580 2190 0 1 {name=l167 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1540 2220 0 0 {name=l168 sig_type=std_logic lab=go_n}
C {lab_pin.sym} 1580 2250 0 1 {name=l169 sig_type=std_logic lab=z2}
C {lab_pin.sym} 1580 2220 0 1 {name=l170 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2520 0 0 {name=MBL3
W=5
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 2490 0 1 {name=l172 sig_type=std_logic lab=vbl}
C {lab_pin.sym} -20 2520 0 0 {name=l173 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 2550 0 1 {name=l174 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2520 0 1 {name=l175 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 2520 0 0 {name=RBL0
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 520 2490 0 1 {name=l177 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 2550 0 1 {name=l178 sig_type=std_logic lab=sbl0}
C {lab_pin.sym} 500 2520 0 0 {name=l179 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 2520 0 0 {name=MBL0
W=20
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1060 2490 0 1 {name=l181 sig_type=std_logic lab=sbl0}
C {lab_pin.sym} 1060 2550 0 1 {name=l182 sig_type=std_logic lab=vbl}
C {lab_pin.sym} 1020 2520 0 0 {name=l183 sig_type=std_logic lab=vbl}
C {lab_pin.sym} 1060 2520 0 1 {name=l184 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 2520 0 0 {name=RBL1
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1560 2490 0 1 {name=l186 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1560 2550 0 1 {name=l187 sig_type=std_logic lab=sbl1}
C {lab_pin.sym} 1540 2520 0 0 {name=l188 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 2520 0 0 {name=MBL1
W=20
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2100 2490 0 1 {name=l190 sig_type=std_logic lab=sbl1}
C {lab_pin.sym} 2100 2550 0 1 {name=l191 sig_type=std_logic lab=xa}
C {lab_pin.sym} 2060 2520 0 0 {name=l192 sig_type=std_logic lab=vbl}
C {lab_pin.sym} 2100 2520 0 1 {name=l193 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 2760 0 0 {name=RBL2
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 2730 0 1 {name=l195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 2790 0 1 {name=l196 sig_type=std_logic lab=sbl2}
C {lab_pin.sym} -20 2760 0 0 {name=l197 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 2760 0 0 {name=MBL2
W=20
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 540 2730 0 1 {name=l199 sig_type=std_logic lab=sbl2}
C {lab_pin.sym} 540 2790 0 1 {name=l200 sig_type=std_logic lab=xb}
C {lab_pin.sym} 500 2760 0 0 {name=l201 sig_type=std_logic lab=vbl}
C {lab_pin.sym} 540 2760 0 1 {name=l202 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 3060 0 0 {name=MC1
W=16
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 3030 0 1 {name=l204 sig_type=std_logic lab=ca}
C {lab_pin.sym} -20 3060 0 0 {name=l205 sig_type=std_logic lab=vcg}
C {lab_pin.sym} 20 3090 0 1 {name=l206 sig_type=std_logic lab=xa}
C {lab_pin.sym} 20 3060 0 1 {name=l207 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 3060 0 0 {name=MC2
W=16
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 3030 0 1 {name=l209 sig_type=std_logic lab=cb}
C {lab_pin.sym} 500 3060 0 0 {name=l210 sig_type=std_logic lab=vcg}
C {lab_pin.sym} 540 3090 0 1 {name=l211 sig_type=std_logic lab=xb}
C {lab_pin.sym} 540 3060 0 1 {name=l212 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 3060 0 0 {name=MH1
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 3030 0 1 {name=l214 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 3090 0 1 {name=l215 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 1020 3060 0 0 {name=l216 sig_type=std_logic lab=lms_hold}
C {lab_pin.sym} 1060 3060 0 1 {name=l217 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 3060 0 0 {name=MH2
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1580 3030 0 1 {name=l219 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 1540 3060 0 0 {name=l220 sig_type=std_logic lab=lms_hold}
C {lab_pin.sym} 1580 3090 0 1 {name=l221 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 3060 0 1 {name=l222 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 3060 0 0 {name=MW1
W=1
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2100 3030 0 1 {name=l224 sig_type=std_logic lab=ca}
C {lab_pin.sym} 2100 3090 0 1 {name=l225 sig_type=std_logic lab=iout_n}
C {lab_pin.sym} 2060 3060 0 0 {name=l226 sig_type=std_logic lab=lms_hold}
C {lab_pin.sym} 2100 3060 0 1 {name=l227 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3300 0 0 {name=MW2
W=1
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 3270 0 1 {name=l229 sig_type=std_logic lab=cb}
C {lab_pin.sym} 20 3330 0 1 {name=l230 sig_type=std_logic lab=iout_p}
C {lab_pin.sym} -20 3300 0 0 {name=l231 sig_type=std_logic lab=lms_hold}
C {lab_pin.sym} 20 3300 0 1 {name=l232 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 3300 0 0 {name=MW3
W=1
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 540 3270 0 1 {name=l234 sig_type=std_logic lab=ca}
C {lab_pin.sym} 540 3330 0 1 {name=l235 sig_type=std_logic lab=dump}
C {lab_pin.sym} 500 3300 0 0 {name=l236 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 540 3300 0 1 {name=l237 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 3300 0 0 {name=MW4
W=1
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1060 3270 0 1 {name=l239 sig_type=std_logic lab=cb}
C {lab_pin.sym} 1060 3330 0 1 {name=l240 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1020 3300 0 0 {name=l241 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 1060 3300 0 1 {name=l242 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3600 0 0 {name=MTR
W=173
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 3570 0 1 {name=l244 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 3630 0 1 {name=l245 sig_type=std_logic lab=tailr}
C {lab_pin.sym} -20 3600 0 0 {name=l246 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 3600 0 1 {name=l247 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 3600 0 0 {name=MP1R
W=24
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 540 3570 0 1 {name=l249 sig_type=std_logic lab=tailr}
C {lab_pin.sym} 540 3630 0 1 {name=l250 sig_type=std_logic lab=z1r}
C {lab_pin.sym} 500 3600 0 0 {name=l251 sig_type=std_logic lab=t1hi}
C {lab_pin.sym} 540 3600 0 1 {name=l252 sig_type=std_logic lab=tailr}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 3600 0 0 {name=MP2R
W=24
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1060 3570 0 1 {name=l254 sig_type=std_logic lab=tailr}
C {lab_pin.sym} 1060 3630 0 1 {name=l255 sig_type=std_logic lab=z2r}
C {lab_pin.sym} 1020 3600 0 0 {name=l256 sig_type=std_logic lab=t1lo}
C {lab_pin.sym} 1060 3600 0 1 {name=l257 sig_type=std_logic lab=tailr}
C {sky130_fd_pr/nfet_01v8.sym} 1560 3600 0 0 {name=MS1R
W=26.1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1580 3570 0 1 {name=l259 sig_type=std_logic lab=z1r}
C {lab_pin.sym} 1540 3600 0 0 {name=l260 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1580 3630 0 1 {name=l261 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 3600 0 1 {name=l262 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2080 3600 0 0 {name=MS2R
W=26.1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2100 3570 0 1 {name=l264 sig_type=std_logic lab=z2r}
C {lab_pin.sym} 2060 3600 0 0 {name=l265 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2100 3630 0 1 {name=l266 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 3600 0 1 {name=l267 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 3840 0 0 {name=MQ1R
W=20
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 3810 0 1 {name=l269 sig_type=std_logic lab=xar}
C {lab_pin.sym} -20 3840 0 0 {name=l270 sig_type=std_logic lab=t2hi}
C {lab_pin.sym} 20 3870 0 1 {name=l271 sig_type=std_logic lab=z1r}
C {lab_pin.sym} 20 3840 0 1 {name=l272 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 3840 0 0 {name=MQ2R
W=20
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 3810 0 1 {name=l274 sig_type=std_logic lab=xbr}
C {lab_pin.sym} 500 3840 0 0 {name=l275 sig_type=std_logic lab=t2lo}
C {lab_pin.sym} 540 3870 0 1 {name=l276 sig_type=std_logic lab=z1r}
C {lab_pin.sym} 540 3840 0 1 {name=l277 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 3840 0 0 {name=MQ3R
W=20
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 3810 0 1 {name=l279 sig_type=std_logic lab=xbr}
C {lab_pin.sym} 1020 3840 0 0 {name=l280 sig_type=std_logic lab=t2hi}
C {lab_pin.sym} 1060 3870 0 1 {name=l281 sig_type=std_logic lab=z2r}
C {lab_pin.sym} 1060 3840 0 1 {name=l282 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 3840 0 0 {name=MQ4R
W=20
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1580 3810 0 1 {name=l284 sig_type=std_logic lab=xar}
C {lab_pin.sym} 1540 3840 0 0 {name=l285 sig_type=std_logic lab=t2lo}
C {lab_pin.sym} 1580 3870 0 1 {name=l286 sig_type=std_logic lab=z2r}
C {lab_pin.sym} 1580 3840 0 1 {name=l287 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2080 3840 0 0 {name=MC1R
W=16
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2100 3810 0 1 {name=l289 sig_type=std_logic lab=ya}
C {lab_pin.sym} 2060 3840 0 0 {name=l290 sig_type=std_logic lab=vcg}
C {lab_pin.sym} 2100 3870 0 1 {name=l291 sig_type=std_logic lab=xar}
C {lab_pin.sym} 2100 3840 0 1 {name=l292 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 4080 0 0 {name=MC2R
W=16
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 4050 0 1 {name=l294 sig_type=std_logic lab=yb}
C {lab_pin.sym} -20 4080 0 0 {name=l295 sig_type=std_logic lab=vcg}
C {lab_pin.sym} 20 4110 0 1 {name=l296 sig_type=std_logic lab=xbr}
C {lab_pin.sym} 20 4080 0 1 {name=l297 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 4080 0 0 {name=MM1
W=40
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 540 4050 0 1 {name=l299 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 4110 0 1 {name=l300 sig_type=std_logic lab=yb}
C {lab_pin.sym} 500 4080 0 0 {name=l301 sig_type=std_logic lab=yb}
C {lab_pin.sym} 540 4080 0 1 {name=l302 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 4080 0 0 {name=MM2
W=40
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1060 4050 0 1 {name=l304 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 4110 0 1 {name=l305 sig_type=std_logic lab=ya}
C {lab_pin.sym} 1020 4080 0 0 {name=l306 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1060 4080 0 1 {name=l307 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 4080 0 0 {name=MM3
W=20
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1580 4050 0 1 {name=l309 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 4110 0 1 {name=l310 sig_type=std_logic lab=ya}
C {lab_pin.sym} 1540 4080 0 0 {name=l311 sig_type=std_logic lab=ya}
C {lab_pin.sym} 1580 4080 0 1 {name=l312 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 4080 0 0 {name=MM4
W=20
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2100 4050 0 1 {name=l314 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 4110 0 1 {name=l315 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2060 4080 0 0 {name=l316 sig_type=std_logic lab=ya}
C {lab_pin.sym} 2100 4080 0 1 {name=l317 sig_type=std_logic lab=vdd}
