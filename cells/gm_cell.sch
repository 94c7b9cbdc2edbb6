v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=vss}
C {devices/ipin.sym} -400 40 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 80 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -400 160 0 0 {name=p4 lab=vbn}
C {devices/iopin.sym} -400 200 0 0 {name=p5 lab=outp}
C {devices/iopin.sym} -400 240 0 0 {name=p6 lab=outn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=1 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l0 lab=outn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=inp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=sa}
C {devices/lab_pin.sym} 20 0 0 0 {name=l3 lab=vss}
T {four times the W/L of the first unit, half the overdrive, so the tail and the loads fit at 1.62 V and 85 C} -20 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 0 0 0 {name=M2 L=1 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l4 lab=outp}
C {devices/lab_pin.sym} 220 0 0 0 {name=l5 lab=inn}
C {devices/lab_pin.sym} 260 30 0 0 {name=l6 lab=sb}
C {devices/lab_pin.sym} 260 0 0 0 {name=l7 lab=vss}
T {matched to M1, own instance} 220 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 0 0 0 {name=R1 L=8.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l8 lab=sa}
C {devices/lab_pin.sym} 480 30 0 0 {name=l9 lab=mid}
C {devices/lab_pin.sym} 460 0 0 0 {name=l10 lab=vss}
T {degeneration, each half a copy of the bias core resistor, so gm = 1/(2 R1) with gm R near 1} 460 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 0 0 0 {name=R2 L=8.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l11 lab=mid}
C {devices/lab_pin.sym} 720 30 0 0 {name=l12 lab=sb}
C {devices/lab_pin.sym} 700 0 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M3A L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l14 lab=sa}
C {devices/lab_pin.sym} -20 200 0 0 {name=l15 lab=vbn}
C {devices/lab_pin.sym} 20 230 0 0 {name=l16 lab=foot}
C {devices/lab_pin.sym} 20 200 0 0 {name=l17 lab=vss}
T {split tails, one a side, twice the W/L of the first tail at half its current. L = 1 keeps the common-mode resistance of bp low enough for its cmfb loop, which had 45 degrees of phase margin at code 31 (tt) with L = 2} -20 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 200 0 0 {name=M3B L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 170 0 0 {name=l18 lab=sb}
C {devices/lab_pin.sym} 220 200 0 0 {name=l19 lab=vbn}
C {devices/lab_pin.sym} 260 230 0 0 {name=l20 lab=foot}
C {devices/lab_pin.sym} 260 200 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 200 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 170 0 0 {name=l22 lab=foot}
C {devices/lab_pin.sym} 460 200 0 0 {name=l23 lab=en}
C {devices/lab_pin.sym} 500 230 0 0 {name=l24 lab=vss}
C {devices/lab_pin.sym} 500 200 0 0 {name=l25 lab=vss}
T {enable, a few mV across it when on} 460 245 0 0 0.2 0.2 {}
C {devices/capa.sym} 720 200 0 0 {name=C1 value=2f m=1}
C {devices/lab_pin.sym} 720 170 0 0 {name=l26 lab=sa}
C {devices/lab_pin.sym} 720 230 0 0 {name=l27 lab=vss}
C {devices/capa.sym} 960 200 0 0 {name=C2 value=2f m=1}
C {devices/lab_pin.sym} 960 170 0 0 {name=l28 lab=sb}
C {devices/lab_pin.sym} 960 230 0 0 {name=l29 lab=vss}
T {estimated wire load} 700 245 0 0 0.2 0.2 {}
