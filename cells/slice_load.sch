v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p2 lab=en}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=vcmfb_bp}
C {devices/ipin.sym} -400 160 0 0 {name=p4 lab=vcmfb_lp}
C {devices/iopin.sym} -400 200 0 0 {name=p5 lab=bp_p}
C {devices/iopin.sym} -400 240 0 0 {name=p6 lab=bp_n}
C {devices/iopin.sym} -400 280 0 0 {name=p7 lab=lp_p}
C {devices/iopin.sym} -400 320 0 0 {name=p8 lab=lp_n}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=1.5 W=36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l0 lab=sbp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=vcmfb_bp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=bp_p}
C {devices/lab_pin.sym} 20 0 0 0 {name=l3 lab=vdd}
T {three units of load, for the input, damping and resonator cells on bp. L = 1.5 and W/L 24 hold gds to 4.5 uS at fast_hot (Vsd 0.53 V, Vdsat 0.28 V) against a unit gm of 53 uS, which sets the spread of the centre gain} -20 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 0 0 0 {name=M2 L=1.5 W=36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l4 lab=sbp}
C {devices/lab_pin.sym} 220 0 0 0 {name=l5 lab=vcmfb_bp}
C {devices/lab_pin.sym} 260 30 0 0 {name=l6 lab=bp_n}
C {devices/lab_pin.sym} 260 0 0 0 {name=l7 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 0 0 0 {name=M3 L=1.5 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l8 lab=slp}
C {devices/lab_pin.sym} 460 0 0 0 {name=l9 lab=vcmfb_lp}
C {devices/lab_pin.sym} 500 30 0 0 {name=l10 lab=lp_p}
C {devices/lab_pin.sym} 500 0 0 0 {name=l11 lab=vdd}
T {one unit of load on lp, same length and current density as M1} 460 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 0 0 0 {name=M4 L=1.5 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l12 lab=slp}
C {devices/lab_pin.sym} 700 0 0 0 {name=l13 lab=vcmfb_lp}
C {devices/lab_pin.sym} 740 30 0 0 {name=l14 lab=lp_n}
C {devices/lab_pin.sym} 740 0 0 0 {name=l15 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=M5 L=0.35 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l16 lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l17 lab=enb}
C {devices/lab_pin.sym} 20 230 0 0 {name=l18 lab=sbp}
C {devices/lab_pin.sym} 20 200 0 0 {name=l19 lab=vdd}
T {load switches, a few mV across them when on} -20 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 200 0 0 {name=M6 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 260 170 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 220 200 0 0 {name=l21 lab=enb}
C {devices/lab_pin.sym} 260 230 0 0 {name=l22 lab=slp}
C {devices/lab_pin.sym} 260 200 0 0 {name=l23 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 480 200 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 170 0 0 {name=l24 lab=enb}
C {devices/lab_pin.sym} 460 200 0 0 {name=l25 lab=en}
C {devices/lab_pin.sym} 500 230 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 500 200 0 0 {name=l27 lab=vss}
T {enable inverter} 460 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 200 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 170 0 0 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 700 200 0 0 {name=l29 lab=en}
C {devices/lab_pin.sym} 740 230 0 0 {name=l30 lab=enb}
C {devices/lab_pin.sym} 740 200 0 0 {name=l31 lab=vdd}
C {devices/capa.sym} 960 200 0 0 {name=C1 value=2f m=1}
C {devices/lab_pin.sym} 960 170 0 0 {name=l32 lab=sbp}
C {devices/lab_pin.sym} 960 230 0 0 {name=l33 lab=vss}
T {estimated wire load} 940 245 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 200 0 0 {name=C2 value=2f m=1}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l34 lab=slp}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l35 lab=vss}
T {estimated wire load} 1180 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M9 L=1 W=0.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l40 lab=en}
C {devices/lab_pin.sym} -20 400 0 0 {name=l41 lab=bp_p}
C {devices/lab_pin.sym} 20 430 0 0 {name=l42 lab=en}
C {devices/lab_pin.sym} 20 400 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 400 0 0 {name=M10 L=1 W=0.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 370 0 0 {name=l44 lab=en}
C {devices/lab_pin.sym} 220 400 0 0 {name=l45 lab=bp_n}
C {devices/lab_pin.sym} 260 430 0 0 {name=l46 lab=en}
C {devices/lab_pin.sym} 260 400 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 400 0 0 {name=M11 L=1 W=0.47 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 370 0 0 {name=l48 lab=en}
C {devices/lab_pin.sym} 460 400 0 0 {name=l49 lab=lp_p}
C {devices/lab_pin.sym} 500 430 0 0 {name=l50 lab=en}
C {devices/lab_pin.sym} 500 400 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 400 0 0 {name=M12 L=1 W=0.47 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 370 0 0 {name=l52 lab=en}
C {devices/lab_pin.sym} 700 400 0 0 {name=l53 lab=lp_n}
C {devices/lab_pin.sym} 740 430 0 0 {name=l54 lab=en}
C {devices/lab_pin.sym} 740 400 0 0 {name=l55 lab=vss}
T {gate channel present only while the slice is off (en low), sized to the channel of the unit gates that an enabled slice adds, so bp and lp keep their capacitance at every code. Trimmed from 0.8 and 0.55 um because an off load also leaves a weak channel on bp and lp} -20 445 0 0 0.2 0.2 {}
