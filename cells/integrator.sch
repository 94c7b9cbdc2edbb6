v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p1 lab=vss}
C {iopin.sym} -400 -340 0 0 {name=p2 lab=ibias}
C {iopin.sym} -400 -310 0 0 {name=p3 lab=vatt_p}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vatt_n}
C {ipin.sym} -400 -250 0 0 {name=p5 lab=vatt_cm}
C {ipin.sym} -400 -220 0 0 {name=p6 lab=int_reset}
C {ipin.sym} -400 -190 0 0 {name=p7 lab=lms_hold}
C {iopin.sym} -400 -160 0 0 {name=p8 lab=dump}
T {integrating capacitor} -60 -150 0 0 0.4 0.4 {}
T {0.14 pF, two halves facing opposite ways for equal plate parasitics} 110 20 0 0 0.18 0.18 {}
T {0.28 pF in all, 0.43 pF across with CM1 and CM2, which sets the loop time constant} 630 20 0 0 0.18 0.18 {}
T {0.3 pF a side, sets the common-mode loop near 2 to 4 MHz} 1150 20 0 0 0.18 0.18 {}
T {adds 0.15 pF across} 1670 20 0 0 0.18 0.18 {}
T {integral share of the load current, held on vpf while lms_hold is high} -60 150 0 0 0.4 0.4 {}
T {one tail unit: the integral path rests where each pair splits evenly} 110 320 0 0 0.18 0.18 {}
T {four units, as MD5 and MD6} 630 320 0 0 0.18 0.18 {}
T {low vt, long and wide to stay saturated in the 0.15 V of vsd left at slow_cold, and its mismatch is offset before trim} 1150 320 0 0 0.18 0.18 {}
T {0.5 pF, with the MF1 and MF2 gates keeps the integral zero well below the 2 to 4 MHz crossover} 2190 320 0 0 0.18 0.18 {}
T {common-mode sense, gate-sensed so the pair sees no resistive load} -60 450 0 0 0.4 0.4 {}
T {a quarter of ibias in four units, so that one unit (MF3) is a quarter of a tail} 110 620 0 0 0.18 0.18 {}
T {as MD5} 630 620 0 0 0.18 0.18 {}
T {MD1 to MD4: vov 0.15 to 0.3 V, linear over 0.2 V a side} 1150 620 0 0 0.18 0.18 {}
T {4:3 to MA1 and MA2, proportional path for the damping} 630 860 0 0 0.18 0.18 {}
T {proportional share, 0.75 of a tail at balance} 1150 860 0 0 0.18 0.18 {}
T {one unit: a quarter of the sense current into vpi} 2190 860 0 0 0.18 0.18 {}
T {cascodes, then switches that steer to the dump node while held} -60 990 0 0 0.4 0.4 {}
T {well tied to its source like MV1} 110 1160 0 0 0.18 0.18 {}
T {gain near 40 at 0.25 V} 630 1160 0 0 0.18 0.18 {}
T {about 2.5 uA, set by resistors and not by ibias} 1150 1160 0 0 0.18 0.18 {}
T {cascode replica} 1670 1160 0 0 0.18 0.18 {}
T {a fifth of vdd less a vgs, 0.26 V at 1.8 V: the vsd of MF1 and MF2 follows the supply, not ibias} 2190 1160 0 0 0.18 0.18 {}
T {0.2 pF decoupling} 110 1400 0 0 0.18 0.18 {}
T {MH1 and MH2: lms_hold inverter} 630 1400 0 0 0.18 0.18 {}
T {MW1 to MW4: small low-vt switches, their channel charge barely moves vatt} 1670 1400 0 0 0.18 0.18 {}
T {holds dump near vatt_cm while held, long so that it barely loads the loop when measured through dump} 1150 1640 0 0 0.18 0.18 {}
T {0.08 pF, small for the same reason} 1670 1640 0 0 0.18 0.18 {}
T {reset} -60 1770 0 0 0.4 0.4 {}
T {MR3 and MR4: int_reset inverter} 110 1940 0 0 0.18 0.18 {}
T {a few kohm, discharges the node well inside 8 clocks} 1150 1940 0 0 0.18 0.18 {}
T {low vt, so the switch stays on near 1.1 V at 1.62 V supply} 1670 1940 0 0 0.18 0.18 {}
T {integral path switches} -60 2090 0 0 0.4 0.4 {}
T {open while held, so the integral share keeps its value} 110 2260 0 0 0.18 0.18 {}
T {closed in reset, while MS3 and MS4 close the loop through dump} 630 2260 0 0 0.18 0.18 {}
T {MS3 and MS4: vatt to dump in reset, so the loop holds the common mode and vpf settles before each release} 1150 2260 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 60 0 0 {name=CI1 model=cap_mim_m3_1 W=8.2 L=8.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 30 0 1 {name=l1 sig_type=std_logic lab=vatt_p}
C {lab_pin.sym} 0 90 0 1 {name=l2 sig_type=std_logic lab=vatt_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 60 0 0 {name=CI2 model=cap_mim_m3_1 W=8.2 L=8.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l4 sig_type=std_logic lab=vatt_n}
C {lab_pin.sym} 520 90 0 1 {name=l5 sig_type=std_logic lab=vatt_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 60 0 0 {name=CM1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 30 0 1 {name=l7 sig_type=std_logic lab=vatt_p}
C {lab_pin.sym} 1040 90 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 60 0 0 {name=CM2 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 30 0 1 {name=l10 sig_type=std_logic lab=vatt_n}
C {lab_pin.sym} 1560 90 0 1 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=MF3
W=1.25
L=8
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
C {lab_pin.sym} 20 330 0 1 {name=l13 sig_type=std_logic lab=vpi}
C {lab_pin.sym} -20 360 0 0 {name=l14 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 390 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 360 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 360 0 0 {name=MB0
W=2
L=8
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 540 330 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 390 0 1 {name=l67 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 500 360 0 0 {name=l68 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 540 360 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 360 0 0 {name=MF1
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
C {lab_pin.sym} 1060 330 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 390 0 1 {name=l24 sig_type=std_logic lab=tp}
C {lab_pin.sym} 1020 360 0 0 {name=l25 sig_type=std_logic lab=vpf}
C {lab_pin.sym} 1060 360 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 360 0 0 {name=MF2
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
C {lab_pin.sym} 1580 330 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 390 0 1 {name=l29 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1540 360 0 0 {name=l30 sig_type=std_logic lab=vpf}
C {lab_pin.sym} 1580 360 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 360 0 0 {name=CD1 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 2080 330 0 1 {name=l33 sig_type=std_logic lab=vpf}
C {lab_pin.sym} 2080 390 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=MD5
W=1.25
L=8
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 630 0 1 {name=l36 sig_type=std_logic lab=td1}
C {lab_pin.sym} -20 660 0 0 {name=l37 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 690 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 660 0 1 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 660 0 0 {name=MD6
W=1.25
L=8
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 630 0 1 {name=l41 sig_type=std_logic lab=td2}
C {lab_pin.sym} 500 660 0 0 {name=l42 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 540 690 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 660 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 660 0 0 {name=MD1
W=1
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
C {lab_pin.sym} 1060 630 0 1 {name=l46 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 1020 660 0 0 {name=l47 sig_type=std_logic lab=vatt_p}
C {lab_pin.sym} 1060 690 0 1 {name=l48 sig_type=std_logic lab=td1}
C {lab_pin.sym} 1060 660 0 1 {name=l49 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 660 0 0 {name=MD2
W=1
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
C {lab_pin.sym} 1580 630 0 1 {name=l51 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 1540 660 0 0 {name=l52 sig_type=std_logic lab=vatt_cm}
C {lab_pin.sym} 1580 690 0 1 {name=l53 sig_type=std_logic lab=td1}
C {lab_pin.sym} 1580 660 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2080 660 0 0 {name=MD3
W=1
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
C {lab_pin.sym} 2100 630 0 1 {name=l56 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 2060 660 0 0 {name=l57 sig_type=std_logic lab=vatt_n}
C {lab_pin.sym} 2100 690 0 1 {name=l58 sig_type=std_logic lab=td2}
C {lab_pin.sym} 2100 660 0 1 {name=l59 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MD4
W=1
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
C {lab_pin.sym} 20 870 0 1 {name=l61 sig_type=std_logic lab=vpc}
C {lab_pin.sym} -20 900 0 0 {name=l62 sig_type=std_logic lab=vatt_cm}
C {lab_pin.sym} 20 930 0 1 {name=l63 sig_type=std_logic lab=td2}
C {lab_pin.sym} 20 900 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 900 0 0 {name=MA0
W=16
L=2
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
C {lab_pin.sym} 540 870 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 930 0 1 {name=l67 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 500 900 0 0 {name=l68 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 540 900 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 900 0 0 {name=MA1
W=12
L=2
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
C {lab_pin.sym} 1060 870 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 930 0 1 {name=l72 sig_type=std_logic lab=tp}
C {lab_pin.sym} 1020 900 0 0 {name=l73 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 1060 900 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 900 0 0 {name=MA2
W=12
L=2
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
C {lab_pin.sym} 1580 870 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 930 0 1 {name=l77 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1540 900 0 0 {name=l78 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 1580 900 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 900 0 0 {name=MB1
W=2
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
C {lab_pin.sym} 2100 870 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 930 0 1 {name=l67 sig_type=std_logic lab=vpi}
C {lab_pin.sym} 2060 900 0 0 {name=l68 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 2100 900 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=MK1
W=16
L=2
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
C {lab_pin.sym} 20 1170 0 1 {name=l81 sig_type=std_logic lab=tp}
C {lab_pin.sym} 20 1230 0 1 {name=l82 sig_type=std_logic lab=kp}
C {lab_pin.sym} -20 1200 0 0 {name=l83 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 20 1200 0 1 {name=l84 sig_type=std_logic lab=tp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1200 0 0 {name=MK2
W=16
L=2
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
C {lab_pin.sym} 540 1170 0 1 {name=l86 sig_type=std_logic lab=tn}
C {lab_pin.sym} 540 1230 0 1 {name=l87 sig_type=std_logic lab=kn}
C {lab_pin.sym} 500 1200 0 0 {name=l88 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 540 1200 0 1 {name=l89 sig_type=std_logic lab=tn}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 1200 0 0 {name=RV2
L=400
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1040 1170 0 1 {name=l91 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1040 1230 0 1 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1200 0 0 {name=l93 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 1200 0 0 {name=MV1
W=14
L=2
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
C {lab_pin.sym} 1580 1170 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 1230 0 1 {name=l96 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 1540 1200 0 0 {name=l97 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 1580 1200 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 2080 1200 0 0 {name=RV1
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2080 1170 0 1 {name=l100 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 2080 1230 0 1 {name=l101 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2060 1200 0 0 {name=l102 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1440 0 0 {name=CD2 model=cap_mim_m3_1 W=9.8 L=9.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1410 0 1 {name=l104 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 0 1470 0 1 {name=l105 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 1440 0 0 {name=MH1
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
C {lab_pin.sym} 540 1410 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 1470 0 1 {name=l108 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 500 1440 0 0 {name=l109 sig_type=std_logic lab=lms_hold}
C {lab_pin.sym} 540 1440 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1440 0 0 {name=MH2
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
C {lab_pin.sym} 1060 1410 0 1 {name=l112 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 1020 1440 0 0 {name=l113 sig_type=std_logic lab=lms_hold}
C {lab_pin.sym} 1060 1470 0 1 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1440 0 1 {name=l115 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 1440 0 0 {name=MW1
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
C {lab_pin.sym} 1580 1410 0 1 {name=l117 sig_type=std_logic lab=kp}
C {lab_pin.sym} 1580 1470 0 1 {name=l118 sig_type=std_logic lab=vatt_p}
C {lab_pin.sym} 1540 1440 0 0 {name=l119 sig_type=std_logic lab=lms_hold}
C {lab_pin.sym} 1580 1440 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 1440 0 0 {name=MW2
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
C {lab_pin.sym} 2100 1410 0 1 {name=l122 sig_type=std_logic lab=kn}
C {lab_pin.sym} 2100 1470 0 1 {name=l123 sig_type=std_logic lab=vatt_n}
C {lab_pin.sym} 2060 1440 0 0 {name=l124 sig_type=std_logic lab=lms_hold}
C {lab_pin.sym} 2100 1440 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1680 0 0 {name=MW3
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
C {lab_pin.sym} 20 1650 0 1 {name=l127 sig_type=std_logic lab=kp}
C {lab_pin.sym} 20 1710 0 1 {name=l128 sig_type=std_logic lab=dump}
C {lab_pin.sym} -20 1680 0 0 {name=l129 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 20 1680 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1680 0 0 {name=MW4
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
C {lab_pin.sym} 540 1650 0 1 {name=l132 sig_type=std_logic lab=kn}
C {lab_pin.sym} 540 1710 0 1 {name=l133 sig_type=std_logic lab=dump}
C {lab_pin.sym} 500 1680 0 0 {name=l134 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 540 1680 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 1680 0 0 {name=RD1
L=600
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1040 1650 0 1 {name=l137 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1040 1710 0 1 {name=l138 sig_type=std_logic lab=vatt_cm}
C {lab_pin.sym} 1020 1680 0 0 {name=l139 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 1680 0 0 {name=CD3 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 1650 0 1 {name=l141 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1560 1710 0 1 {name=l142 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1980 0 0 {name=MR3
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
C {lab_pin.sym} 20 1950 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2010 0 1 {name=l145 sig_type=std_logic lab=resetb}
C {lab_pin.sym} -20 1980 0 0 {name=l146 sig_type=std_logic lab=int_reset}
C {lab_pin.sym} 20 1980 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 1980 0 0 {name=MR4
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
C {lab_pin.sym} 540 1950 0 1 {name=l149 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 500 1980 0 0 {name=l150 sig_type=std_logic lab=int_reset}
C {lab_pin.sym} 540 2010 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1980 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1980 0 0 {name=MR1
W=1
L=0.3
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
C {lab_pin.sym} 1060 1950 0 1 {name=l154 sig_type=std_logic lab=vatt_p}
C {lab_pin.sym} 1020 1980 0 0 {name=l155 sig_type=std_logic lab=int_reset}
C {lab_pin.sym} 1060 2010 0 1 {name=l156 sig_type=std_logic lab=vatt_n}
C {lab_pin.sym} 1060 1980 0 1 {name=l157 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 1980 0 0 {name=MR2
W=2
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
C {lab_pin.sym} 1580 1950 0 1 {name=l159 sig_type=std_logic lab=vatt_n}
C {lab_pin.sym} 1580 2010 0 1 {name=l160 sig_type=std_logic lab=vatt_p}
C {lab_pin.sym} 1540 1980 0 0 {name=l161 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 1580 1980 0 1 {name=l162 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2300 0 0 {name=MS1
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
C {lab_pin.sym} 20 2270 0 1 {name=l117 sig_type=std_logic lab=vpi}
C {lab_pin.sym} 20 2330 0 1 {name=l118 sig_type=std_logic lab=vpf}
C {lab_pin.sym} -20 2300 0 0 {name=l119 sig_type=std_logic lab=lms_hold}
C {lab_pin.sym} 20 2300 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 2300 0 0 {name=MS2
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
C {lab_pin.sym} 540 2270 0 1 {name=l117 sig_type=std_logic lab=vpi}
C {lab_pin.sym} 540 2330 0 1 {name=l118 sig_type=std_logic lab=vpf}
C {lab_pin.sym} 500 2300 0 0 {name=l119 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 540 2300 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 2300 0 0 {name=MS3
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
C {lab_pin.sym} 1060 2270 0 1 {name=l117 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1060 2330 0 1 {name=l118 sig_type=std_logic lab=vatt_p}
C {lab_pin.sym} 1020 2300 0 0 {name=l119 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 1060 2300 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 2300 0 0 {name=MS4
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
C {lab_pin.sym} 1580 2270 0 1 {name=l117 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1580 2330 0 1 {name=l118 sig_type=std_logic lab=vatt_n}
C {lab_pin.sym} 1540 2300 0 0 {name=l119 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 1580 2300 0 1 {name=l120 sig_type=std_logic lab=vdd}
