v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p2 lab=vatt_p}
C {ipin.sym} -400 -310 0 0 {name=p3 lab=vatt_n}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=cmp_clk}
C {opin.sym} -250 -250 0 1 {name=p5 lab=cmp_out}
T {strongarm} -60 -150 0 0 0.4 0.4 {}
T {tail switch, decides in a few ns} 110 20 0 0 0.18 0.18 {}
T {10 um2, 2 mV sigma of its own} 630 20 0 0 0.18 0.18 {}
T {longer than minimum, its offset is divided by the input gain only} 1670 20 0 0 0.18 0.18 {}
T {regular vt for matching, the latch still has full vdd at its gate} 110 260 0 0 0.18 0.18 {}
T {M8 to M11: precharge while cmp_clk is low} 1150 260 0 0 0.18 0.18 {}
T {sr latch behind equal inverters, so the strongarm load does not depend on the stored bit} -60 630 0 0 0.4 0.4 {}
T {wire load estimates} -60 1650 0 0 0.4 0.4 {}
T {estimate, 3 fF} 110 1820 0 0 0.18 0.18 {}
T {estimate, 3 fF} 630 1820 0 0 0.18 0.18 {}
T {estimate, 3 fF} 1150 1820 0 0 0.18 0.18 {}
T {estimate, 3 fF} 1670 1820 0 0 0.18 0.18 {}
T {estimate, 3 fF} 2190 1820 0 0 0.18 0.18 {}
T {estimate, 3 fF} 110 2060 0 0 0.18 0.18 {}
T {estimate, 3 fF} 630 2060 0 0 0.18 0.18 {}
T {estimate, 3 fF} 1150 2060 0 0 0.18 0.18 {}
T {estimate, 3 fF} 1670 2060 0 0 0.18 0.18 {}
T {estimate, 3 fF} 2190 2060 0 0 0.18 0.18 {}
T {estimate, 3 fF} 110 2300 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M1
W=4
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
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=ct}
C {lab_pin.sym} -20 60 0 0 {name=l2 sig_type=std_logic lab=cmp_clk}
C {lab_pin.sym} 20 90 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 60 0 0 {name=M2
W=8
L=1.25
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
C {lab_pin.sym} 540 30 0 1 {name=l6 sig_type=std_logic lab=xp}
C {lab_pin.sym} 500 60 0 0 {name=l7 sig_type=std_logic lab=vatt_p}
C {lab_pin.sym} 540 90 0 1 {name=l8 sig_type=std_logic lab=ct}
C {lab_pin.sym} 540 60 0 1 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 60 0 0 {name=M3
W=8
L=1.25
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
C {lab_pin.sym} 1060 30 0 1 {name=l11 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1020 60 0 0 {name=l12 sig_type=std_logic lab=vatt_n}
C {lab_pin.sym} 1060 90 0 1 {name=l13 sig_type=std_logic lab=ct}
C {lab_pin.sym} 1060 60 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 60 0 0 {name=M4
W=4
L=0.5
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
C {lab_pin.sym} 1580 30 0 1 {name=l16 sig_type=std_logic lab=op}
C {lab_pin.sym} 1540 60 0 0 {name=l17 sig_type=std_logic lab=on}
C {lab_pin.sym} 1580 90 0 1 {name=l18 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1580 60 0 1 {name=l19 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2080 60 0 0 {name=M5
W=4
L=0.5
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
C {lab_pin.sym} 2100 30 0 1 {name=l21 sig_type=std_logic lab=on}
C {lab_pin.sym} 2060 60 0 0 {name=l22 sig_type=std_logic lab=op}
C {lab_pin.sym} 2100 90 0 1 {name=l23 sig_type=std_logic lab=xn}
C {lab_pin.sym} 2100 60 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M6
W=3
L=0.5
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
C {lab_pin.sym} 20 270 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 330 0 1 {name=l27 sig_type=std_logic lab=op}
C {lab_pin.sym} -20 300 0 0 {name=l28 sig_type=std_logic lab=on}
C {lab_pin.sym} 20 300 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 300 0 0 {name=M7
W=3
L=0.5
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
C {lab_pin.sym} 540 270 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 330 0 1 {name=l32 sig_type=std_logic lab=on}
C {lab_pin.sym} 500 300 0 0 {name=l33 sig_type=std_logic lab=op}
C {lab_pin.sym} 540 300 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 300 0 0 {name=M8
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
C {lab_pin.sym} 1060 270 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 330 0 1 {name=l37 sig_type=std_logic lab=op}
C {lab_pin.sym} 1020 300 0 0 {name=l38 sig_type=std_logic lab=cmp_clk}
C {lab_pin.sym} 1060 300 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1560 300 0 0 {name=M9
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
C {lab_pin.sym} 1580 270 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 330 0 1 {name=l42 sig_type=std_logic lab=on}
C {lab_pin.sym} 1540 300 0 0 {name=l43 sig_type=std_logic lab=cmp_clk}
C {lab_pin.sym} 1580 300 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2080 300 0 0 {name=M10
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
C {lab_pin.sym} 2100 270 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 330 0 1 {name=l47 sig_type=std_logic lab=xp}
C {lab_pin.sym} 2060 300 0 0 {name=l48 sig_type=std_logic lab=cmp_clk}
C {lab_pin.sym} 2100 300 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 540 0 0 {name=M11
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
C {lab_pin.sym} 20 510 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 570 0 1 {name=l52 sig_type=std_logic lab=xn}
C {lab_pin.sym} -20 540 0 0 {name=l53 sig_type=std_logic lab=cmp_clk}
C {lab_pin.sym} 20 540 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 840 0 0 {name=MX1P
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
C {lab_pin.sym} 20 810 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 870 0 1 {name=l57 sig_type=std_logic lab=sp}
C {lab_pin.sym} -20 840 0 0 {name=l58 sig_type=std_logic lab=op}
C {lab_pin.sym} 20 840 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 840 0 0 {name=MX1N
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
C {lab_pin.sym} 540 810 0 1 {name=l61 sig_type=std_logic lab=sp}
C {lab_pin.sym} 500 840 0 0 {name=l62 sig_type=std_logic lab=op}
C {lab_pin.sym} 540 870 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 840 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 840 0 0 {name=MX2P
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
C {lab_pin.sym} 1060 810 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 870 0 1 {name=l67 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1020 840 0 0 {name=l68 sig_type=std_logic lab=on}
C {lab_pin.sym} 1060 840 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 840 0 0 {name=MX2N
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
C {lab_pin.sym} 1580 810 0 1 {name=l71 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1540 840 0 0 {name=l72 sig_type=std_logic lab=on}
C {lab_pin.sym} 1580 870 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 840 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2080 840 0 0 {name=MLQA
W=2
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
C {lab_pin.sym} 2100 810 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 870 0 1 {name=l77 sig_type=std_logic lab=mq}
C {lab_pin.sym} 2060 840 0 0 {name=l78 sig_type=std_logic lab=sn}
C {lab_pin.sym} 2100 840 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1080 0 0 {name=MLQB
W=2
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
C {lab_pin.sym} 20 1050 0 1 {name=l81 sig_type=std_logic lab=mq}
C {lab_pin.sym} 20 1110 0 1 {name=l82 sig_type=std_logic lab=q}
C {lab_pin.sym} -20 1080 0 0 {name=l83 sig_type=std_logic lab=qb}
C {lab_pin.sym} 20 1080 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 1080 0 0 {name=MLQC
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
C {lab_pin.sym} 540 1050 0 1 {name=l86 sig_type=std_logic lab=q}
C {lab_pin.sym} 500 1080 0 0 {name=l87 sig_type=std_logic lab=sn}
C {lab_pin.sym} 540 1110 0 1 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1080 0 1 {name=l89 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1080 0 0 {name=MLQD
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
C {lab_pin.sym} 1060 1050 0 1 {name=l91 sig_type=std_logic lab=q}
C {lab_pin.sym} 1020 1080 0 0 {name=l92 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1060 1110 0 1 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1080 0 1 {name=l94 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1080 0 0 {name=MLBA
W=2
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
C {lab_pin.sym} 1580 1050 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 1110 0 1 {name=l97 sig_type=std_logic lab=mqb}
C {lab_pin.sym} 1540 1080 0 0 {name=l98 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1580 1080 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2080 1080 0 0 {name=MLBB
W=2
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
C {lab_pin.sym} 2100 1050 0 1 {name=l101 sig_type=std_logic lab=mqb}
C {lab_pin.sym} 2100 1110 0 1 {name=l102 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2060 1080 0 0 {name=l103 sig_type=std_logic lab=q}
C {lab_pin.sym} 2100 1080 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=MLBC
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
C {lab_pin.sym} 20 1290 0 1 {name=l106 sig_type=std_logic lab=qb}
C {lab_pin.sym} -20 1320 0 0 {name=l107 sig_type=std_logic lab=sp}
C {lab_pin.sym} 20 1350 0 1 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1320 0 1 {name=l109 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 1320 0 0 {name=MLBD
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
C {lab_pin.sym} 540 1290 0 1 {name=l111 sig_type=std_logic lab=qb}
C {lab_pin.sym} 500 1320 0 0 {name=l112 sig_type=std_logic lab=q}
C {lab_pin.sym} 540 1350 0 1 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1320 0 1 {name=l114 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1320 0 0 {name=MO1P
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
C {lab_pin.sym} 1060 1290 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 1350 0 1 {name=l117 sig_type=std_logic lab=qi}
C {lab_pin.sym} 1020 1320 0 0 {name=l118 sig_type=std_logic lab=q}
C {lab_pin.sym} 1060 1320 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1320 0 0 {name=MO1N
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
C {lab_pin.sym} 1580 1290 0 1 {name=l121 sig_type=std_logic lab=qi}
C {lab_pin.sym} 1540 1320 0 0 {name=l122 sig_type=std_logic lab=q}
C {lab_pin.sym} 1580 1350 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1320 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2080 1320 0 0 {name=MO2P
W=2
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
C {lab_pin.sym} 2100 1290 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 1350 0 1 {name=l127 sig_type=std_logic lab=cmp_out}
C {lab_pin.sym} 2060 1320 0 0 {name=l128 sig_type=std_logic lab=qi}
C {lab_pin.sym} 2100 1320 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=MO2N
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1530 0 1 {name=l131 sig_type=std_logic lab=cmp_out}
C {lab_pin.sym} -20 1560 0 0 {name=l132 sig_type=std_logic lab=qi}
C {lab_pin.sym} 20 1590 0 1 {name=l133 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1560 0 1 {name=l134 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 1560 0 0 {name=MO3P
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
C {lab_pin.sym} 540 1530 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 1590 0 1 {name=l137 sig_type=std_logic lab=qbi}
C {lab_pin.sym} 500 1560 0 0 {name=l138 sig_type=std_logic lab=qb}
C {lab_pin.sym} 540 1560 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1560 0 0 {name=MO3N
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
C {lab_pin.sym} 1060 1530 0 1 {name=l141 sig_type=std_logic lab=qbi}
C {lab_pin.sym} 1020 1560 0 0 {name=l142 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1060 1590 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1560 0 1 {name=l144 sig_type=std_logic lab=vss}
