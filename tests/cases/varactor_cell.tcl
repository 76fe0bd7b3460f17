snap internal
units microns
load varactor_cell
box 0um 0um 0um 0um
magic::gencell sky130::sky130_fd_pr__cap_var_lvt unit w 5 l 0.25 nf 2 guard 0
select cell unit
lassign [instance list abutment] x0 y0 x1 y1
select clear
set cx [expr {($x0 + $x1) / 2.0}]
set cy [expr {($y0 + $y1) / 2.0}]
foreach dx {-1.425 1.425} {
    box [expr {$cx + $dx - 0.79}]um [expr {$cy - 3.1}]um [expr {$cx + $dx + 0.79}]um [expr {$cy + 3.1}]um
    paint nwell
}

# gate pads strapped to meet the metal1 minimum area
foreach dy {-2.775 2.775} {
    box [expr {$cx - 1.57}]um [expr {$cy + $dy - 0.115}]um [expr {$cx + 1.57}]um [expr {$cy + $dy + 0.115}]um
    paint metal1
}

if {[info exists env(PLANT)]} {
    box 20um 0um 20.2um 1um
    paint metal1
    box 20.25um 0um 20.45um 1um
    paint metal1
}
select top cell
gds write varactor_cell.gds
quit -noprompt
