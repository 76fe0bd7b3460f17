v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -2000 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -1960 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -1920 0 0 {name=p3 lab=vbnt}
C {devices/ipin.sym} 40 -1880 0 0 {name=p4 lab=test_en}
C {devices/ipin.sym} 40 -1840 0 0 {name=p5 lab=in_p}
C {devices/ipin.sym} 40 -1800 0 0 {name=p6 lab=in_n}
C {devices/opin.sym} 40 -1760 0 1 {name=p7 lab=lead}
T {cml to cmos, lead high when in is low} 40 -1690 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 -1580 0 0 {name=M1
L=0.15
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
C {devices/lab_pin.sym} 160 -1610 0 1 {name=l1 sig_type=std_logic lab=convert_d}
C {devices/lab_pin.sym} 120 -1580 0 0 {name=l2 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 160 -1550 0 1 {name=l3 sig_type=std_logic lab=convert_tail}
C {devices/lab_pin.sym} 160 -1580 0 1 {name=l4 sig_type=std_logic lab=vss}
T {sense pair, off when in is high} 80 -1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -1580 0 0 {name=M2
L=0.15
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
C {devices/lab_pin.sym} 580 -1610 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 -1580 0 0 {name=l6 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 580 -1550 0 1 {name=l7 sig_type=std_logic lab=convert_tail}
C {devices/lab_pin.sym} 580 -1580 0 1 {name=l8 sig_type=std_logic lab=vss}
T {sense pair, off when in is high} 500 -1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 -1580 0 0 {name=M3
L=0.5
W=4
nf=2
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
C {devices/lab_pin.sym} 1000 -1610 0 1 {name=l9 sig_type=std_logic lab=convert_tail}
C {devices/lab_pin.sym} 960 -1580 0 0 {name=l10 sig_type=std_logic lab=vbnt}
C {devices/lab_pin.sym} 1000 -1550 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 -1580 0 1 {name=l12 sig_type=std_logic lab=vss}
T {20 ua at 5 ua/um} 920 -1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -1580 0 0 {name=M4
L=0.35
W=8
nf=2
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
C {devices/lab_pin.sym} 1380 -1580 0 0 {name=l14 sig_type=std_logic lab=convert_d}
C {devices/lab_pin.sym} 1420 -1550 0 1 {name=l15 sig_type=std_logic lab=convert_d}
C {devices/lab_pin.sym} 1420 -1580 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {lvt, keeps the sense pair out of triode at 1.62 v} 1340 -1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 -1580 0 0 {name=M5
L=0.35
W=8
nf=2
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
C {devices/lab_pin.sym} 1840 -1610 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 -1580 0 0 {name=l18 sig_type=std_logic lab=convert_d}
C {devices/lab_pin.sym} 1840 -1550 0 1 {name=l19 sig_type=std_logic lab=convert_out}
C {devices/lab_pin.sym} 1840 -1580 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {lvt, keeps the sense pair out of triode at 1.62 v} 1760 -1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 140 -1380 0 0 {name=M6
L=1
W=0.42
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
C {devices/lab_pin.sym} 160 -1410 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -1380 0 0 {name=l22 sig_type=std_logic lab=test_en}
C {devices/lab_pin.sym} 160 -1350 0 1 {name=l23 sig_type=std_logic lab=convert_out}
C {devices/lab_pin.sym} 160 -1380 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {holds convert_out at vdd while test_en is low} 80 -1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -1380 0 0 {name=M7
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
C {devices/lab_pin.sym} 580 -1410 0 1 {name=l25 sig_type=std_logic lab=convert_out}
C {devices/lab_pin.sym} 540 -1380 0 0 {name=l26 sig_type=std_logic lab=vbnt}
C {devices/lab_pin.sym} 580 -1350 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 -1380 0 1 {name=l28 sig_type=std_logic lab=vss}
T {10 ua, half the sense tail} 500 -1320 0 0 0.2 0.2 {}
T {nand with test_en, driver} 40 -1190 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 140 -1080 0 0 {name=M8
L=0.15
W=1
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
C {devices/lab_pin.sym} 160 -1110 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -1080 0 0 {name=l30 sig_type=std_logic lab=convert_out}
C {devices/lab_pin.sym} 160 -1050 0 1 {name=l31 sig_type=std_logic lab=lead_b}
C {devices/lab_pin.sym} 160 -1080 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {nand} 80 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -1080 0 0 {name=M9
L=0.15
W=1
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
C {devices/lab_pin.sym} 580 -1110 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 -1080 0 0 {name=l34 sig_type=std_logic lab=test_en}
C {devices/lab_pin.sym} 580 -1050 0 1 {name=l35 sig_type=std_logic lab=lead_b}
C {devices/lab_pin.sym} 580 -1080 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {nand} 500 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 -1080 0 0 {name=M10
L=0.15
W=1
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
C {devices/lab_pin.sym} 1000 -1110 0 1 {name=l37 sig_type=std_logic lab=lead_b}
C {devices/lab_pin.sym} 960 -1080 0 0 {name=l38 sig_type=std_logic lab=convert_out}
C {devices/lab_pin.sym} 1000 -1050 0 1 {name=l39 sig_type=std_logic lab=nand_mid}
C {devices/lab_pin.sym} 1000 -1080 0 1 {name=l40 sig_type=std_logic lab=vss}
T {nand} 920 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -1080 0 0 {name=M11
L=0.15
W=1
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
C {devices/lab_pin.sym} 1420 -1110 0 1 {name=l41 sig_type=std_logic lab=nand_mid}
C {devices/lab_pin.sym} 1380 -1080 0 0 {name=l42 sig_type=std_logic lab=test_en}
C {devices/lab_pin.sym} 1420 -1050 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -1080 0 1 {name=l44 sig_type=std_logic lab=vss}
T {nand} 1340 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 -1080 0 0 {name=M12
L=0.15
W=8
nf=2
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
C {devices/lab_pin.sym} 1840 -1110 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 -1080 0 0 {name=l46 sig_type=std_logic lab=lead_b}
C {devices/lab_pin.sym} 1840 -1050 0 1 {name=l47 sig_type=std_logic lab=lead}
C {devices/lab_pin.sym} 1840 -1080 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {drives 10 pf} 1760 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 -1080 0 0 {name=M13
L=0.15
W=4
nf=2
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
C {devices/lab_pin.sym} 2260 -1110 0 1 {name=l49 sig_type=std_logic lab=lead}
C {devices/lab_pin.sym} 2220 -1080 0 0 {name=l50 sig_type=std_logic lab=lead_b}
C {devices/lab_pin.sym} 2260 -1050 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2260 -1080 0 1 {name=l52 sig_type=std_logic lab=vss}
T {drives 10 pf} 2180 -1020 0 0 0.2 0.2 {}
T {wire loads} 40 -890 0 0 0.4 0.4 {}
C {devices/capa.sym} 140 -780 0 0 {name=cwire1
m=1
value=5f
footprint=1206}
C {devices/lab_pin.sym} 140 -810 0 1 {name=l53 sig_type=std_logic lab=lead}
C {devices/lab_pin.sym} 140 -750 0 1 {name=l54 sig_type=std_logic lab=vss}
