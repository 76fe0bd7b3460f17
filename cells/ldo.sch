v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -2000 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -1960 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -1920 0 0 {name=p3 lab=vref}
C {devices/ipin.sym} 40 -1880 0 0 {name=p4 lab=vbn}
C {devices/opin.sym} 40 -1840 0 1 {name=p5 lab=vreg}
C {devices/opin.sym} 40 -1800 0 1 {name=p6 lab=fb}
C {devices/ipin.sym} 40 -1760 0 0 {name=p7 lab=fb_in}
T {error amplifier} 40 -1690 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 -1580 0 0 {name=M1
L=1
W=200
nf=4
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
C {devices/lab_pin.sym} 160 -1610 0 1 {name=l1 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 120 -1580 0 0 {name=l2 sig_type=std_logic lab=fb_in}
C {devices/lab_pin.sym} 160 -1550 0 1 {name=l3 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 160 -1580 0 1 {name=l4 sig_type=std_logic lab=vss}
T {wide, so the boosted tail fits under vref at slow_cold} 80 -1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -1580 0 0 {name=M2
L=1
W=200
nf=4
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
C {devices/lab_pin.sym} 580 -1610 0 1 {name=l5 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 540 -1580 0 0 {name=l6 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 580 -1550 0 1 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 580 -1580 0 1 {name=l8 sig_type=std_logic lab=vss}
T {wide, so the boosted tail fits under vref at slow_cold} 500 -1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -1580 0 0 {name=M3
L=2
W=200
nf=4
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
C {devices/lab_pin.sym} 1000 -1610 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 960 -1580 0 0 {name=l10 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1000 -1550 0 1 {name=l11 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1000 -1580 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {lvt like the pass; carries the boost up} 920 -1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -1580 0 0 {name=M4
L=2
W=200
nf=4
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
C {devices/lab_pin.sym} 1420 -1610 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 -1580 0 0 {name=l14 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1420 -1550 0 1 {name=l15 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1420 -1580 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {lvt like the pass; carries the boost up} 1340 -1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 -1580 0 0 {name=M5
L=0.5
W=12
nf=6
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
C {devices/lab_pin.sym} 1840 -1610 0 1 {name=l17 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1800 -1580 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1840 -1550 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1840 -1580 0 1 {name=l20 sig_type=std_logic lab=vss}
T {60 ua, sets the small-signal gm} 1760 -1520 0 0 0.2 0.2 {}
T {slew aid: tail that grows with the error} 40 -1390 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 -1280 0 0 {name=M8
L=1
W=16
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
C {devices/lab_pin.sym} 160 -1310 0 1 {name=l21 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 120 -1280 0 0 {name=l22 sig_type=std_logic lab=fb_in}
C {devices/lab_pin.sym} 160 -1250 0 1 {name=l23 sig_type=std_logic lab=atail}
C {devices/lab_pin.sym} 160 -1280 0 1 {name=l24 sig_type=std_logic lab=vss}
T {error sensing pair} 80 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -1280 0 0 {name=M9
L=1
W=16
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
C {devices/lab_pin.sym} 580 -1310 0 1 {name=l25 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 540 -1280 0 0 {name=l26 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 580 -1250 0 1 {name=l27 sig_type=std_logic lab=atail}
C {devices/lab_pin.sym} 580 -1280 0 1 {name=l28 sig_type=std_logic lab=vss}
T {error sensing pair} 500 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 -1280 0 0 {name=M10
L=0.5
W=2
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
C {devices/lab_pin.sym} 1000 -1310 0 1 {name=l29 sig_type=std_logic lab=atail}
C {devices/lab_pin.sym} 960 -1280 0 0 {name=l30 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1000 -1250 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 -1280 0 1 {name=l32 sig_type=std_logic lab=vss}
T {10 ua} 920 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 -1080 0 0 {name=M11
L=1
W=4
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
C {devices/lab_pin.sym} 160 -1110 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -1080 0 0 {name=l34 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 160 -1050 0 1 {name=l35 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 160 -1080 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {branch current} 80 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -1080 0 0 {name=M12
L=1
W=16
nf=4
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
C {devices/lab_pin.sym} 580 -1110 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 -1080 0 0 {name=l38 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 580 -1050 0 1 {name=l39 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 580 -1080 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {four times the branch} 500 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 -1080 0 0 {name=M13
L=0.5
W=4.8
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
C {devices/lab_pin.sym} 1000 -1110 0 1 {name=l41 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 960 -1080 0 0 {name=l42 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1000 -1050 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 -1080 0 1 {name=l44 sig_type=std_logic lab=vss}
T {24 ua, over twice the balanced branch} 920 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -1080 0 0 {name=M14
L=1
W=2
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
C {devices/lab_pin.sym} 1420 -1110 0 1 {name=l45 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1380 -1080 0 0 {name=l46 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1420 -1050 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -1080 0 1 {name=l48 sig_type=std_logic lab=vss}
T {takes only the excess} 1340 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 -1080 0 0 {name=M15
L=1
W=44
nf=4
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
C {devices/lab_pin.sym} 1840 -1110 0 1 {name=l49 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1800 -1080 0 0 {name=l50 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1840 -1050 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1840 -1080 0 1 {name=l52 sig_type=std_logic lab=vss}
T {excess times 22 into the tail} 1760 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 -880 0 0 {name=M16
L=1
W=4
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
C {devices/lab_pin.sym} 160 -910 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -880 0 0 {name=l54 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 160 -850 0 1 {name=l55 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 160 -880 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {branch current} 80 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -880 0 0 {name=M17
L=1
W=16
nf=4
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
C {devices/lab_pin.sym} 580 -910 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 -880 0 0 {name=l58 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 580 -850 0 1 {name=l59 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 580 -880 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {four times the branch} 500 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 -880 0 0 {name=M18
L=0.5
W=4.8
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
C {devices/lab_pin.sym} 1000 -910 0 1 {name=l61 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 960 -880 0 0 {name=l62 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1000 -850 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 -880 0 1 {name=l64 sig_type=std_logic lab=vss}
T {24 ua, over twice the balanced branch} 920 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -880 0 0 {name=M19
L=1
W=2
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
C {devices/lab_pin.sym} 1420 -910 0 1 {name=l65 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1380 -880 0 0 {name=l66 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1420 -850 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -880 0 1 {name=l68 sig_type=std_logic lab=vss}
T {takes only the excess} 1340 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 -880 0 0 {name=M20
L=1
W=44
nf=4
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
C {devices/lab_pin.sym} 1840 -910 0 1 {name=l69 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1800 -880 0 0 {name=l70 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1840 -850 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1840 -880 0 1 {name=l72 sig_type=std_logic lab=vss}
T {excess times 22 into the tail} 1760 -820 0 0 0.2 0.2 {}
T {pass device and compensation} 40 -690 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 -580 0 0 {name=M6
L=2
W=46000
nf=920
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
C {devices/lab_pin.sym} 160 -610 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -580 0 0 {name=l74 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 160 -550 0 1 {name=l75 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 160 -580 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {long for low gds, wide for headroom at 1.62 v; its gate follows vdd above crossover} 80 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -580 0 0 {name=C1 model=cap_mim_m3_1 W=280 L=280 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 -610 0 1 {name=l77 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 560 -550 0 1 {name=l78 sig_type=std_logic lab=zero}
T {157 pf, over 63 deg at no load} 500 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 980 -580 0 0 {name=R1
L=2.5
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 980 -610 0 1 {name=l79 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 980 -550 0 1 {name=l80 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 960 -580 0 0 {name=l81 sig_type=std_logic lab=vss}
T {0.85 kohm, lhp zero; more lifts the full-load shelf} 920 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1400 -580 0 0 {name=R11
L=24
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 -610 0 1 {name=l82 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 1400 -550 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 -580 0 0 {name=l84 sig_type=std_logic lab=vss}
T {bleed, 1 ma keeps gm of the pass at no load} 1340 -520 0 0 0.2 0.2 {}
T {divider} 40 -390 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 140 -280 0 0 {name=R2
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 140 -310 0 1 {name=l85 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 140 -250 0 1 {name=l86 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 120 -280 0 0 {name=l87 sig_type=std_logic lab=vss}
T {1.5 kohm unit, 100 ua at 1.35 v} 80 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 560 -280 0 0 {name=R3
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 -310 0 1 {name=l88 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 560 -250 0 1 {name=l89 sig_type=std_logic lab=tap1}
C {devices/lab_pin.sym} 540 -280 0 0 {name=l90 sig_type=std_logic lab=vss}
T {eight units below fb give 1.2 v} 500 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 980 -280 0 0 {name=R4
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 980 -310 0 1 {name=l91 sig_type=std_logic lab=tap1}
C {devices/lab_pin.sym} 980 -250 0 1 {name=l92 sig_type=std_logic lab=tap2}
C {devices/lab_pin.sym} 960 -280 0 0 {name=l93 sig_type=std_logic lab=vss}
T {eight units below fb give 1.2 v} 920 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 -280 0 0 {name=R5
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 -310 0 1 {name=l94 sig_type=std_logic lab=tap2}
C {devices/lab_pin.sym} 1400 -250 0 1 {name=l95 sig_type=std_logic lab=tap3}
C {devices/lab_pin.sym} 1380 -280 0 0 {name=l96 sig_type=std_logic lab=vss}
T {eight units below fb give 1.2 v} 1340 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1820 -280 0 0 {name=R6
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1820 -310 0 1 {name=l97 sig_type=std_logic lab=tap3}
C {devices/lab_pin.sym} 1820 -250 0 1 {name=l98 sig_type=std_logic lab=tap4}
C {devices/lab_pin.sym} 1800 -280 0 0 {name=l99 sig_type=std_logic lab=vss}
T {eight units below fb give 1.2 v} 1760 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 140 20 0 0 {name=R7
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 140 -10 0 1 {name=l100 sig_type=std_logic lab=tap4}
C {devices/lab_pin.sym} 140 50 0 1 {name=l101 sig_type=std_logic lab=tap5}
C {devices/lab_pin.sym} 120 20 0 0 {name=l102 sig_type=std_logic lab=vss}
T {eight units below fb give 1.2 v} 80 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 560 20 0 0 {name=R8
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 -10 0 1 {name=l103 sig_type=std_logic lab=tap5}
C {devices/lab_pin.sym} 560 50 0 1 {name=l104 sig_type=std_logic lab=tap6}
C {devices/lab_pin.sym} 540 20 0 0 {name=l105 sig_type=std_logic lab=vss}
T {eight units below fb give 1.2 v} 500 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 980 20 0 0 {name=R9
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 980 -10 0 1 {name=l106 sig_type=std_logic lab=tap6}
C {devices/lab_pin.sym} 980 50 0 1 {name=l107 sig_type=std_logic lab=tap7}
C {devices/lab_pin.sym} 960 20 0 0 {name=l108 sig_type=std_logic lab=vss}
T {eight units below fb give 1.2 v} 920 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 20 0 0 {name=R10
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 -10 0 1 {name=l109 sig_type=std_logic lab=tap7}
C {devices/lab_pin.sym} 1400 50 0 1 {name=l110 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 20 0 0 {name=l111 sig_type=std_logic lab=vss}
T {eight units below fb give 1.2 v} 1340 80 0 0 0.2 0.2 {}
T {decoupling} 40 310 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 420 0 0 {name=M7
L=10
W=26000
nf=1300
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
C {devices/lab_pin.sym} 160 390 0 1 {name=l112 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 420 0 0 {name=l113 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 160 450 0 1 {name=l114 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 160 420 0 1 {name=l115 sig_type=std_logic lab=vss}
T {2.0 nf, rejects the cpu ripple with the gate ratio} 80 480 0 0 0.2 0.2 {}
T {wire loads} 40 610 0 0 0.4 0.4 {}
C {devices/capa.sym} 140 720 0 0 {name=cwire1
m=1
value=50f
footprint=1206}
C {devices/lab_pin.sym} 140 690 0 1 {name=l116 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 140 750 0 1 {name=l117 sig_type=std_logic lab=vss}
C {devices/capa.sym} 560 720 0 0 {name=cwire2
m=1
value=40f
footprint=1206}
C {devices/lab_pin.sym} 560 690 0 1 {name=l118 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 560 750 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/capa.sym} 980 720 0 0 {name=cwire3
m=1
value=10f
footprint=1206}
C {devices/lab_pin.sym} 980 690 0 1 {name=l120 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 980 750 0 1 {name=l121 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1400 720 0 0 {name=cwire4
m=1
value=10f
footprint=1206}
C {devices/lab_pin.sym} 1400 690 0 1 {name=l122 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1400 750 0 1 {name=l123 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1820 720 0 0 {name=cwire5
m=1
value=10f
footprint=1206}
C {devices/lab_pin.sym} 1820 690 0 1 {name=l124 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1820 750 0 1 {name=l125 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2240 720 0 0 {name=cwire6
m=1
value=5f
footprint=1206}
C {devices/lab_pin.sym} 2240 690 0 1 {name=l126 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 2240 750 0 1 {name=l127 sig_type=std_logic lab=vss}
