v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -1960 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -1920 0 0 {name=p3 lab=vreg}
C {devices/ipin.sym} 40 -1880 0 0 {name=p4 lab=vbn}
C {devices/ipin.sym} 40 -1840 0 0 {name=p5 lab=in_p}
C {devices/ipin.sym} 40 -1800 0 0 {name=p6 lab=in_n}
C {devices/opin.sym} 40 -1760 0 1 {name=p7 lab=out_p}
C {devices/opin.sym} 40 -1720 0 1 {name=p8 lab=out_n}
T {coupling} 40 -1810 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 -1700 0 0 {name=C1 model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 140 -1730 0 1 {name=l1 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 140 -1670 0 1 {name=l2 sig_type=std_logic lab=gate_p}
T {half the tank swing on the gate; 29 ff on the tank, pulling 0.25 mhz/v at slow_cold} 80 -1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -1700 0 0 {name=C2 model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 -1730 0 1 {name=l3 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 480 -1670 0 1 {name=l4 sig_type=std_logic lab=gate_n}
T {half the tank swing on the gate; 29 ff on the tank, pulling 0.25 mhz/v at slow_cold} 420 -1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 820 -1700 0 0 {name=R1
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 820 -1730 0 1 {name=l5 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 820 -1670 0 1 {name=l6 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 800 -1700 0 0 {name=l7 sig_type=std_logic lab=vss}
T {corner far below the lo} 760 -1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1160 -1700 0 0 {name=R2
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1160 -1730 0 1 {name=l8 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 1160 -1670 0 1 {name=l9 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1140 -1700 0 0 {name=l10 sig_type=std_logic lab=vss}
T {corner far below the lo} 1100 -1640 0 0 0.2 0.2 {}
T {gate bias} 40 -1350 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 140 -1240 0 0 {name=R3
L=39
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 140 -1270 0 1 {name=l11 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 140 -1210 0 1 {name=l12 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 120 -1240 0 0 {name=l13 sig_type=std_logic lab=vss}
T {vcm 1.15 v, 0.85 of vreg} 80 -1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 -1240 0 0 {name=R4
L=221
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 480 -1270 0 1 {name=l14 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 480 -1210 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 -1240 0 0 {name=l16 sig_type=std_logic lab=vss}
T {vcm 1.15 v, 0.85 of vreg} 420 -1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 -1240 0 0 {name=M4
L=8
W=60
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
C {devices/lab_pin.sym} 840 -1270 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 -1240 0 0 {name=l18 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 840 -1210 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 840 -1240 0 1 {name=l20 sig_type=std_logic lab=vss}
T {4 pf, holds vcm through ripple} 760 -1180 0 0 0.2 0.2 {}
T {pair and loads} 40 -890 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 -780 0 0 {name=M1
L=0.15
W=32
nf=8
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
C {devices/lab_pin.sym} 160 -810 0 1 {name=l21 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 120 -780 0 0 {name=l22 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 160 -750 0 1 {name=l23 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 160 -780 0 1 {name=l24 sig_type=std_logic lab=vss}
T {switches 2.5 ma on the coupled swing} 80 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 -780 0 0 {name=M2
L=0.15
W=32
nf=8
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
C {devices/lab_pin.sym} 500 -810 0 1 {name=l25 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 460 -780 0 0 {name=l26 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 500 -750 0 1 {name=l27 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 500 -780 0 1 {name=l28 sig_type=std_logic lab=vss}
T {switches 2.5 ma on the coupled swing} 420 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 -780 0 0 {name=M3
L=0.5
W=526
nf=263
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
C {devices/lab_pin.sym} 840 -810 0 1 {name=l29 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 800 -780 0 0 {name=l30 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 840 -750 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 840 -780 0 1 {name=l32 sig_type=std_logic lab=vss}
T {2.5 ma, 5 ua/um plus 5% for its lower vds} 760 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1160 -780 0 0 {name=R5
L=5.8
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1160 -810 0 1 {name=l33 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 1160 -750 0 1 {name=l34 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1140 -780 0 0 {name=l35 sig_type=std_logic lab=vss}
T {two in parallel make 200 ohm} 1100 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1500 -780 0 0 {name=R6
L=5.8
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 -810 0 1 {name=l36 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 1500 -750 0 1 {name=l37 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1480 -780 0 0 {name=l38 sig_type=std_logic lab=vss}
T {two in parallel make 200 ohm} 1440 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1840 -780 0 0 {name=R7
L=5.8
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1840 -810 0 1 {name=l39 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 1840 -750 0 1 {name=l40 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 1820 -780 0 0 {name=l41 sig_type=std_logic lab=vss}
T {two in parallel make 200 ohm} 1780 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 140 -480 0 0 {name=R8
L=5.8
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 140 -510 0 1 {name=l42 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 140 -450 0 1 {name=l43 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 120 -480 0 0 {name=l44 sig_type=std_logic lab=vss}
T {two in parallel make 200 ohm} 80 -420 0 0 0.2 0.2 {}
T {wire loads} 40 -130 0 0 0.4 0.4 {}
C {devices/capa.sym} 140 -20 0 0 {name=cwire1
m=1
value=4f
footprint=1206}
C {devices/lab_pin.sym} 140 -50 0 1 {name=l45 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 140 10 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/capa.sym} 480 -20 0 0 {name=cwire2
m=1
value=4f
footprint=1206}
C {devices/lab_pin.sym} 480 -50 0 1 {name=l47 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 480 10 0 1 {name=l48 sig_type=std_logic lab=vss}
C {devices/capa.sym} 820 -20 0 0 {name=cwire3
m=1
value=6f
footprint=1206}
C {devices/lab_pin.sym} 820 -50 0 1 {name=l49 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 820 10 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1160 -20 0 0 {name=cwire4
m=1
value=6f
footprint=1206}
C {devices/lab_pin.sym} 1160 -50 0 1 {name=l51 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1160 10 0 1 {name=l52 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1500 -20 0 0 {name=cwire5
m=1
value=8f
footprint=1206}
C {devices/lab_pin.sym} 1500 -50 0 1 {name=l53 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1500 10 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1840 -20 0 0 {name=cwire6
m=1
value=5f
footprint=1206}
C {devices/lab_pin.sym} 1840 -50 0 1 {name=l55 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1840 10 0 1 {name=l56 sig_type=std_logic lab=vss}
