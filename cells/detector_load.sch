v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -2000 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -1960 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 40 -1920 0 0 {name=p3 lab=same}
C {devices/iopin.sym} 40 -1880 0 0 {name=p4 lab=differ}
C {devices/opin.sym} 40 -1840 0 1 {name=p5 lab=phase_p}
C {devices/opin.sym} 40 -1800 0 1 {name=p6 lab=phase_n}
T {loads of both xor cells} 40 -1690 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 140 -1580 0 0 {name=R1
L=22.2
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 140 -1610 0 1 {name=l1 sig_type=std_logic lab=load_top}
C {devices/lab_pin.sym} 140 -1550 0 1 {name=l2 sig_type=std_logic lab=same}
C {devices/lab_pin.sym} 120 -1580 0 0 {name=l3 sig_type=std_logic lab=vss}
T {1.4k, two make 700 ohm, sets the gain; four times the area of one} 80 -1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 560 -1580 0 0 {name=R2
L=22.2
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 -1610 0 1 {name=l4 sig_type=std_logic lab=load_top}
C {devices/lab_pin.sym} 560 -1550 0 1 {name=l5 sig_type=std_logic lab=same}
C {devices/lab_pin.sym} 540 -1580 0 0 {name=l6 sig_type=std_logic lab=vss}
T {1.4k, two make 700 ohm, sets the gain; four times the area of one} 500 -1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 980 -1580 0 0 {name=R3
L=22.2
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 980 -1610 0 1 {name=l7 sig_type=std_logic lab=load_top}
C {devices/lab_pin.sym} 980 -1550 0 1 {name=l8 sig_type=std_logic lab=differ}
C {devices/lab_pin.sym} 960 -1580 0 0 {name=l9 sig_type=std_logic lab=vss}
T {1.4k, two make 700 ohm, sets the gain; four times the area of one} 920 -1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1400 -1580 0 0 {name=R4
L=22.2
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 -1610 0 1 {name=l10 sig_type=std_logic lab=load_top}
C {devices/lab_pin.sym} 1400 -1550 0 1 {name=l11 sig_type=std_logic lab=differ}
C {devices/lab_pin.sym} 1380 -1580 0 0 {name=l12 sig_type=std_logic lab=vss}
T {1.4k, two make 700 ohm, sets the gain; four times the area of one} 1340 -1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1820 -1580 0 0 {name=R5
L=1.2
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1820 -1610 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 -1550 0 1 {name=l14 sig_type=std_logic lab=load_top}
C {devices/lab_pin.sym} 1800 -1580 0 0 {name=l15 sig_type=std_logic lab=vss}
T {140 ohm, puts the pins near 1.34 v} 1760 -1520 0 0 0.2 0.2 {}
T {two-section filter} 40 -1390 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 -1280 0 0 {name=C1 model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 140 -1310 0 1 {name=l16 sig_type=std_logic lab=same}
C {devices/lab_pin.sym} 140 -1250 0 1 {name=l17 sig_type=std_logic lab=vss}
T {2 pf, takes the 2f current} 80 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -1280 0 0 {name=C2 model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 -1310 0 1 {name=l18 sig_type=std_logic lab=differ}
C {devices/lab_pin.sym} 560 -1250 0 1 {name=l19 sig_type=std_logic lab=vss}
T {2 pf, takes the 2f current} 500 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 980 -1280 0 0 {name=R6
L=2.3
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 980 -1310 0 1 {name=l20 sig_type=std_logic lab=same}
C {devices/lab_pin.sym} 980 -1250 0 1 {name=l21 sig_type=std_logic lab=filter_p}
C {devices/lab_pin.sym} 960 -1280 0 0 {name=l22 sig_type=std_logic lab=vss}
T {first section, 200 ohm} 920 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1400 -1280 0 0 {name=R7
L=2.3
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 -1310 0 1 {name=l23 sig_type=std_logic lab=differ}
C {devices/lab_pin.sym} 1400 -1250 0 1 {name=l24 sig_type=std_logic lab=filter_n}
C {devices/lab_pin.sym} 1380 -1280 0 0 {name=l25 sig_type=std_logic lab=vss}
T {first section, 200 ohm} 1340 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 -1280 0 0 {name=C3 model=cap_mim_m3_1 W=44 L=44 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -1310 0 1 {name=l26 sig_type=std_logic lab=filter_p}
C {devices/lab_pin.sym} 1820 -1250 0 1 {name=l27 sig_type=std_logic lab=vss}
T {3.9 pf, pole near 200 mhz} 1760 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 -1280 0 0 {name=C4 model=cap_mim_m3_1 W=44 L=44 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2240 -1310 0 1 {name=l28 sig_type=std_logic lab=filter_n}
C {devices/lab_pin.sym} 2240 -1250 0 1 {name=l29 sig_type=std_logic lab=vss}
T {3.9 pf, pole near 200 mhz} 2180 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 140 -1080 0 0 {name=R8
L=2.3
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 140 -1110 0 1 {name=l30 sig_type=std_logic lab=filter_p}
C {devices/lab_pin.sym} 140 -1050 0 1 {name=l31 sig_type=std_logic lab=phase_p}
C {devices/lab_pin.sym} 120 -1080 0 0 {name=l32 sig_type=std_logic lab=vss}
T {200 ohm into the tester load} 80 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 560 -1080 0 0 {name=R9
L=2.3
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 -1110 0 1 {name=l33 sig_type=std_logic lab=filter_n}
C {devices/lab_pin.sym} 560 -1050 0 1 {name=l34 sig_type=std_logic lab=phase_n}
C {devices/lab_pin.sym} 540 -1080 0 0 {name=l35 sig_type=std_logic lab=vss}
T {200 ohm into the tester load} 500 -1020 0 0 0.2 0.2 {}
T {wire loads} 40 -890 0 0 0.4 0.4 {}
C {devices/capa.sym} 140 -780 0 0 {name=cwire1
m=1
value=10f
footprint=1206}
C {devices/lab_pin.sym} 140 -810 0 1 {name=l36 sig_type=std_logic lab=same}
C {devices/lab_pin.sym} 140 -750 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/capa.sym} 560 -780 0 0 {name=cwire2
m=1
value=10f
footprint=1206}
C {devices/lab_pin.sym} 560 -810 0 1 {name=l38 sig_type=std_logic lab=differ}
C {devices/lab_pin.sym} 560 -750 0 1 {name=l39 sig_type=std_logic lab=vss}
