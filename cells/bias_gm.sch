v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=vss}
C {devices/opin.sym} -400 80 0 0 {name=p2 lab=vbn}
C {devices/opin.sym} -400 120 0 0 {name=p3 lab=vcm}
C {devices/opin.sym} -400 160 0 0 {name=p4 lab=vatt_cm}
C {devices/iopin.sym} -400 200 0 0 {name=p5 lab=ilms}
C {devices/iopin.sym} -400 240 0 0 {name=p6 lab=isum}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=1 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l0 lab=na}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=na}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l3 lab=vss}
T {same W/L and density as a unit's input device, so its gm is 1/R1 and a unit's is 1/(2 R1)} -20 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 0 0 0 {name=M2A L=1 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l4 lab=pg}
C {devices/lab_pin.sym} 220 0 0 0 {name=l5 lab=na}
C {devices/lab_pin.sym} 260 30 0 0 {name=l6 lab=nr}
C {devices/lab_pin.sym} 260 0 0 0 {name=l7 lab=vss}
T {four separate copies of M1} 220 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 0 0 0 {name=M2B L=1 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l8 lab=pg}
C {devices/lab_pin.sym} 460 0 0 0 {name=l9 lab=na}
C {devices/lab_pin.sym} 500 30 0 0 {name=l10 lab=nr}
C {devices/lab_pin.sym} 500 0 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 0 0 0 {name=M2C L=1 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l12 lab=pg}
C {devices/lab_pin.sym} 700 0 0 0 {name=l13 lab=na}
C {devices/lab_pin.sym} 740 30 0 0 {name=l14 lab=nr}
C {devices/lab_pin.sym} 740 0 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 0 0 0 {name=M2D L=1 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l16 lab=pg}
C {devices/lab_pin.sym} 940 0 0 0 {name=l17 lab=na}
C {devices/lab_pin.sym} 980 30 0 0 {name=l18 lab=nr}
C {devices/lab_pin.sym} 980 0 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 200 0 0 {name=R1 L=8.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l20 lab=nr}
C {devices/lab_pin.sym} 0 230 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} -20 200 0 0 {name=l22 lab=vss}
T {sets gm of M1 to 1/R1, narrow to cut the poly CD spread. Each half of a unit's degeneration is a copy of it} -20 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 200 0 0 {name=M3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 260 170 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 220 200 0 0 {name=l24 lab=pg}
C {devices/lab_pin.sym} 260 230 0 0 {name=l25 lab=na}
C {devices/lab_pin.sym} 260 200 0 0 {name=l26 lab=vdd}
T {mirror 8.35 uA} 220 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 200 0 0 {name=M4 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 170 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 460 200 0 0 {name=l28 lab=pg}
C {devices/lab_pin.sym} 500 230 0 0 {name=l29 lab=pg}
C {devices/lab_pin.sym} 500 200 0 0 {name=l30 lab=vdd}
T {mirror diode} 460 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M5 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} 20 430 0 0 {name=l33 lab=su}
C {devices/lab_pin.sym} 20 400 0 0 {name=l34 lab=vdd}
T {weak pull-up} -20 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 400 0 0 {name=M6 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 260 370 0 0 {name=l35 lab=su}
C {devices/lab_pin.sym} 220 400 0 0 {name=l36 lab=na}
C {devices/lab_pin.sym} 260 430 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 260 400 0 0 {name=l38 lab=vss}
T {pulls su low once the core runs} 220 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 400 0 0 {name=M7 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 370 0 0 {name=l39 lab=pg}
C {devices/lab_pin.sym} 460 400 0 0 {name=l40 lab=su}
C {devices/lab_pin.sym} 500 430 0 0 {name=l41 lab=na}
C {devices/lab_pin.sym} 500 400 0 0 {name=l42 lab=vss}
T {injects current until su falls} 460 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=M8 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l44 lab=pg}
C {devices/lab_pin.sym} 20 630 0 0 {name=l45 lab=vbn}
C {devices/lab_pin.sym} 20 600 0 0 {name=l46 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 240 600 0 0 {name=M9 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 570 0 0 {name=l47 lab=trep}
C {devices/lab_pin.sym} 220 600 0 0 {name=l48 lab=vbn}
C {devices/lab_pin.sym} 260 630 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 260 600 0 0 {name=l50 lab=vss}
T {two unit tails} 220 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 600 0 0 {name=M16 L=1 W=4.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 570 0 0 {name=l51 lab=vbn}
C {devices/lab_pin.sym} 460 600 0 0 {name=l52 lab=vcm}
C {devices/lab_pin.sym} 500 630 0 0 {name=l53 lab=trep}
C {devices/lab_pin.sym} 500 600 0 0 {name=l54 lab=vss}
T {replica of a unit's input pair, so M9 sees a tail's drain voltage} 460 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 600 0 0 {name=M10 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 570 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 700 600 0 0 {name=l56 lab=pg}
C {devices/lab_pin.sym} 740 630 0 0 {name=l57 lab=vcm}
C {devices/lab_pin.sym} 740 600 0 0 {name=l58 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 600 0 0 {name=R2 L=45 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 570 0 0 {name=l59 lab=vcm}
C {devices/lab_pin.sym} 960 630 0 0 {name=l60 lab=nc}
C {devices/lab_pin.sym} 940 600 0 0 {name=l61 lab=vss}
T {48 kOhm} 940 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 600 0 0 {name=M11 L=1 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l62 lab=nc}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l63 lab=nc}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l64 lab=vss}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l65 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=M12 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l66 lab=vdd}
C {devices/lab_pin.sym} -20 800 0 0 {name=l67 lab=pg}
C {devices/lab_pin.sym} 20 830 0 0 {name=l68 lab=vatt_cm}
C {devices/lab_pin.sym} 20 800 0 0 {name=l69 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 240 800 0 0 {name=R3 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 770 0 0 {name=l70 lab=vatt_cm}
C {devices/lab_pin.sym} 240 830 0 0 {name=l71 lab=nd}
C {devices/lab_pin.sym} 220 800 0 0 {name=l72 lab=vss}
T {32 kOhm} 220 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 800 0 0 {name=M13 L=1 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 770 0 0 {name=l73 lab=nd}
C {devices/lab_pin.sym} 460 800 0 0 {name=l74 lab=nd}
C {devices/lab_pin.sym} 500 830 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 500 800 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 800 0 0 {name=M14 L=1 W=4.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 770 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 700 800 0 0 {name=l78 lab=pg}
C {devices/lab_pin.sym} 740 830 0 0 {name=l79 lab=ilms}
C {devices/lab_pin.sym} 740 800 0 0 {name=l80 lab=vdd}
T {10 uA to the LMS core} 700 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 800 0 0 {name=M15 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 770 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 940 800 0 0 {name=l82 lab=pg}
C {devices/lab_pin.sym} 980 830 0 0 {name=l83 lab=isum}
C {devices/lab_pin.sym} 980 800 0 0 {name=l84 lab=vdd}
T {8.35 uA to the summer} 940 845 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1000 0 0 {name=C1 value=5f m=1}
C {devices/lab_pin.sym} 0 970 0 0 {name=l85 lab=pg}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l86 lab=vss}
T {estimated wire load, gate line of the mirrors} -20 1045 0 0 0.2 0.2 {}
C {devices/capa.sym} 240 1000 0 0 {name=C2 value=2f m=1}
C {devices/lab_pin.sym} 240 970 0 0 {name=l87 lab=na}
C {devices/lab_pin.sym} 240 1030 0 0 {name=l88 lab=vss}
T {estimated wire load} 220 1045 0 0 0.2 0.2 {}
C {devices/capa.sym} 480 1000 0 0 {name=C3 value=2f m=1}
C {devices/lab_pin.sym} 480 970 0 0 {name=l89 lab=nr}
C {devices/lab_pin.sym} 480 1030 0 0 {name=l90 lab=vss}
T {estimated wire load} 460 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1000 0 0 {name=C4 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 970 0 0 {name=l91 lab=vcm}
C {devices/lab_pin.sym} 720 1030 0 0 {name=l92 lab=vss}
T {0.2 pF keeps the common-mode reference quiet} 700 1045 0 0 0.2 0.2 {}
