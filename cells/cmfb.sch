v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p2 lab=inp}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=inn}
C {devices/ipin.sym} -400 160 0 0 {name=p4 lab=vcm}
C {devices/ipin.sym} -400 200 0 0 {name=p5 lab=vbn}
C {devices/opin.sym} -400 240 0 0 {name=p6 lab=vcmfb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.5 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l0 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=inp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=ta}
C {devices/lab_pin.sym} 20 0 0 0 {name=l3 lab=vss}
T {sense pairs 1.2 um wide, about 24 dB of loop gain at tt. At 1.6 um the bp loop had 45 degrees of phase margin at code 31 (tt), and at 0.8 um the sense pair left its tail in triode at ss, 85 C, 1.62 V with res and cap low, where vcm sits 0.24 V under the supply} -20 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 0 0 0 {name=M2 L=0.5 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l4 lab=vcmfb}
C {devices/lab_pin.sym} 220 0 0 0 {name=l5 lab=vcm}
C {devices/lab_pin.sym} 260 30 0 0 {name=l6 lab=ta}
C {devices/lab_pin.sym} 260 0 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 0 0 0 {name=M3 L=0.5 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 460 0 0 0 {name=l9 lab=inn}
C {devices/lab_pin.sym} 500 30 0 0 {name=l10 lab=tb}
C {devices/lab_pin.sym} 500 0 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 0 0 0 {name=M4 L=0.5 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l12 lab=vcmfb}
C {devices/lab_pin.sym} 700 0 0 0 {name=l13 lab=vcm}
C {devices/lab_pin.sym} 740 30 0 0 {name=l14 lab=tb}
C {devices/lab_pin.sym} 740 0 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M5 L=1 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l16 lab=ta}
C {devices/lab_pin.sym} -20 200 0 0 {name=l17 lab=vbn}
C {devices/lab_pin.sym} 20 230 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l19 lab=vss}
T {66.8 uA, eight unit tails, so that M7 drives the 70 long load gates on vcmfb from a low impedance} -20 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 200 0 0 {name=M6 L=1 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 170 0 0 {name=l20 lab=tb}
C {devices/lab_pin.sym} 220 200 0 0 {name=l21 lab=vbn}
C {devices/lab_pin.sym} 260 230 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 260 200 0 0 {name=l23 lab=vss}
T {66.8 uA} 220 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 200 0 0 {name=M7 L=1.5 W=96 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 170 0 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 460 200 0 0 {name=l25 lab=vcmfb}
C {devices/lab_pin.sym} 500 230 0 0 {name=l26 lab=vcmfb}
C {devices/lab_pin.sym} 500 200 0 0 {name=l27 lab=vdd}
T {eight lp loads at the load length, so balance gives each load one tail} 460 245 0 0 0.2 0.2 {}
C {devices/capa.sym} 720 200 0 0 {name=C1 value=2f m=1}
C {devices/lab_pin.sym} 720 170 0 0 {name=l28 lab=ta}
C {devices/lab_pin.sym} 720 230 0 0 {name=l29 lab=vss}
T {estimated wire load} 700 245 0 0 0.2 0.2 {}
C {devices/capa.sym} 960 200 0 0 {name=C2 value=2f m=1}
C {devices/lab_pin.sym} 960 170 0 0 {name=l30 lab=tb}
C {devices/lab_pin.sym} 960 230 0 0 {name=l31 lab=vss}
T {estimated wire load} 940 245 0 0 0.2 0.2 {}
