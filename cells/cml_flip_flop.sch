v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -2000 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -1960 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -1920 0 0 {name=p3 lab=vbnt}
C {devices/ipin.sym} 40 -1880 0 0 {name=p4 lab=clk_p}
C {devices/ipin.sym} 40 -1840 0 0 {name=p5 lab=clk_n}
C {devices/ipin.sym} 40 -1800 0 0 {name=p6 lab=d_p}
C {devices/ipin.sym} 40 -1760 0 0 {name=p7 lab=d_n}
C {devices/opin.sym} 40 -1720 0 1 {name=p8 lab=q_p}
C {devices/opin.sym} 40 -1680 0 1 {name=p9 lab=q_n}
T {master, tracks while clk is low} 40 -1690 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 -1580 0 0 {name=M1
L=0.15
W=8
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
C {devices/lab_pin.sym} 160 -1610 0 1 {name=l1 sig_type=std_logic lab=master_track}
C {devices/lab_pin.sym} 120 -1580 0 0 {name=l2 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 160 -1550 0 1 {name=l3 sig_type=std_logic lab=master_tail}
C {devices/lab_pin.sym} 160 -1580 0 1 {name=l4 sig_type=std_logic lab=vss}
T {clock pair, full switching at fast_hot} 80 -1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -1580 0 0 {name=M2
L=0.15
W=8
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
C {devices/lab_pin.sym} 580 -1610 0 1 {name=l5 sig_type=std_logic lab=master_hold}
C {devices/lab_pin.sym} 540 -1580 0 0 {name=l6 sig_type=std_logic lab=clk_p}
C {devices/lab_pin.sym} 580 -1550 0 1 {name=l7 sig_type=std_logic lab=master_tail}
C {devices/lab_pin.sym} 580 -1580 0 1 {name=l8 sig_type=std_logic lab=vss}
T {clock pair, full switching at fast_hot} 500 -1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 -1580 0 0 {name=M3
L=0.5
W=60
nf=30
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
C {devices/lab_pin.sym} 1000 -1610 0 1 {name=l9 sig_type=std_logic lab=master_tail}
C {devices/lab_pin.sym} 960 -1580 0 0 {name=l10 sig_type=std_logic lab=vbnt}
C {devices/lab_pin.sym} 1000 -1550 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 -1580 0 1 {name=l12 sig_type=std_logic lab=vss}
T {0.3 ma at 5 ua/um} 920 -1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 -1380 0 0 {name=M4
L=0.15
W=6
nf=3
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
C {devices/lab_pin.sym} 160 -1410 0 1 {name=l13 sig_type=std_logic lab=master_n}
C {devices/lab_pin.sym} 120 -1380 0 0 {name=l14 sig_type=std_logic lab=d_p}
C {devices/lab_pin.sym} 160 -1350 0 1 {name=l15 sig_type=std_logic lab=master_track}
C {devices/lab_pin.sym} 160 -1380 0 1 {name=l16 sig_type=std_logic lab=vss}
T {track pair, narrow to load d lightly} 80 -1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -1380 0 0 {name=M5
L=0.15
W=6
nf=3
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
C {devices/lab_pin.sym} 580 -1410 0 1 {name=l17 sig_type=std_logic lab=master_p}
C {devices/lab_pin.sym} 540 -1380 0 0 {name=l18 sig_type=std_logic lab=d_n}
C {devices/lab_pin.sym} 580 -1350 0 1 {name=l19 sig_type=std_logic lab=master_track}
C {devices/lab_pin.sym} 580 -1380 0 1 {name=l20 sig_type=std_logic lab=vss}
T {track pair, narrow to load d lightly} 500 -1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 -1380 0 0 {name=M6
L=0.15
W=8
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
C {devices/lab_pin.sym} 1000 -1410 0 1 {name=l21 sig_type=std_logic lab=master_n}
C {devices/lab_pin.sym} 960 -1380 0 0 {name=l22 sig_type=std_logic lab=master_p}
C {devices/lab_pin.sym} 1000 -1350 0 1 {name=l23 sig_type=std_logic lab=master_hold}
C {devices/lab_pin.sym} 1000 -1380 0 1 {name=l24 sig_type=std_logic lab=vss}
T {hold pair, loop gain above 1 at fast_hot} 920 -1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -1380 0 0 {name=M7
L=0.15
W=8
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
C {devices/lab_pin.sym} 1420 -1410 0 1 {name=l25 sig_type=std_logic lab=master_p}
C {devices/lab_pin.sym} 1380 -1380 0 0 {name=l26 sig_type=std_logic lab=master_n}
C {devices/lab_pin.sym} 1420 -1350 0 1 {name=l27 sig_type=std_logic lab=master_hold}
C {devices/lab_pin.sym} 1420 -1380 0 1 {name=l28 sig_type=std_logic lab=vss}
T {hold pair, loop gain above 1 at fast_hot} 1340 -1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1820 -1380 0 0 {name=R1
L=6.05
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1820 -1410 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 -1350 0 1 {name=l30 sig_type=std_logic lab=master_p}
C {devices/lab_pin.sym} 1800 -1380 0 0 {name=l31 sig_type=std_logic lab=vss}
T {1.67k, 0.5 v swing} 1760 -1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2240 -1380 0 0 {name=R2
L=6.05
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2240 -1410 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2240 -1350 0 1 {name=l33 sig_type=std_logic lab=master_n}
C {devices/lab_pin.sym} 2220 -1380 0 0 {name=l34 sig_type=std_logic lab=vss}
T {1.67k, 0.5 v swing} 2180 -1320 0 0 0.2 0.2 {}
T {slave, tracks while clk is high} 40 -1190 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 -1080 0 0 {name=M8
L=0.15
W=8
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
C {devices/lab_pin.sym} 160 -1110 0 1 {name=l35 sig_type=std_logic lab=slave_track}
C {devices/lab_pin.sym} 120 -1080 0 0 {name=l36 sig_type=std_logic lab=clk_p}
C {devices/lab_pin.sym} 160 -1050 0 1 {name=l37 sig_type=std_logic lab=slave_tail}
C {devices/lab_pin.sym} 160 -1080 0 1 {name=l38 sig_type=std_logic lab=vss}
T {clock pair, full switching at fast_hot} 80 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -1080 0 0 {name=M9
L=0.15
W=8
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
C {devices/lab_pin.sym} 580 -1110 0 1 {name=l39 sig_type=std_logic lab=slave_hold}
C {devices/lab_pin.sym} 540 -1080 0 0 {name=l40 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 580 -1050 0 1 {name=l41 sig_type=std_logic lab=slave_tail}
C {devices/lab_pin.sym} 580 -1080 0 1 {name=l42 sig_type=std_logic lab=vss}
T {clock pair, full switching at fast_hot} 500 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 -1080 0 0 {name=M10
L=0.5
W=60
nf=30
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
C {devices/lab_pin.sym} 1000 -1110 0 1 {name=l43 sig_type=std_logic lab=slave_tail}
C {devices/lab_pin.sym} 960 -1080 0 0 {name=l44 sig_type=std_logic lab=vbnt}
C {devices/lab_pin.sym} 1000 -1050 0 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 -1080 0 1 {name=l46 sig_type=std_logic lab=vss}
T {0.3 ma at 5 ua/um} 920 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 -880 0 0 {name=M11
L=0.15
W=6
nf=3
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
C {devices/lab_pin.sym} 160 -910 0 1 {name=l47 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 120 -880 0 0 {name=l48 sig_type=std_logic lab=master_p}
C {devices/lab_pin.sym} 160 -850 0 1 {name=l49 sig_type=std_logic lab=slave_track}
C {devices/lab_pin.sym} 160 -880 0 1 {name=l50 sig_type=std_logic lab=vss}
T {track pair} 80 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -880 0 0 {name=M12
L=0.15
W=6
nf=3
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
C {devices/lab_pin.sym} 580 -910 0 1 {name=l51 sig_type=std_logic lab=q_p}
C {devices/lab_pin.sym} 540 -880 0 0 {name=l52 sig_type=std_logic lab=master_n}
C {devices/lab_pin.sym} 580 -850 0 1 {name=l53 sig_type=std_logic lab=slave_track}
C {devices/lab_pin.sym} 580 -880 0 1 {name=l54 sig_type=std_logic lab=vss}
T {track pair} 500 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 -880 0 0 {name=M13
L=0.15
W=8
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
C {devices/lab_pin.sym} 1000 -910 0 1 {name=l55 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 960 -880 0 0 {name=l56 sig_type=std_logic lab=q_p}
C {devices/lab_pin.sym} 1000 -850 0 1 {name=l57 sig_type=std_logic lab=slave_hold}
C {devices/lab_pin.sym} 1000 -880 0 1 {name=l58 sig_type=std_logic lab=vss}
T {hold pair, loop gain above 1 at fast_hot} 920 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -880 0 0 {name=M14
L=0.15
W=8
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
C {devices/lab_pin.sym} 1420 -910 0 1 {name=l59 sig_type=std_logic lab=q_p}
C {devices/lab_pin.sym} 1380 -880 0 0 {name=l60 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 1420 -850 0 1 {name=l61 sig_type=std_logic lab=slave_hold}
C {devices/lab_pin.sym} 1420 -880 0 1 {name=l62 sig_type=std_logic lab=vss}
T {hold pair, loop gain above 1 at fast_hot} 1340 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1820 -880 0 0 {name=R3
L=6.05
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1820 -910 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 -850 0 1 {name=l64 sig_type=std_logic lab=q_p}
C {devices/lab_pin.sym} 1800 -880 0 0 {name=l65 sig_type=std_logic lab=vss}
T {1.67k, 0.5 v swing} 1760 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2240 -880 0 0 {name=R4
L=6.05
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2240 -910 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2240 -850 0 1 {name=l67 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 2220 -880 0 0 {name=l68 sig_type=std_logic lab=vss}
T {1.67k, 0.5 v swing} 2180 -820 0 0 0.2 0.2 {}
