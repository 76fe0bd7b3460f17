snap internal
units microns

# drawing

proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# a via1 with both metals 0.03 um beyond it above and below (via.5a, met2.5)
proc via1 {x0 y0 x1 y1} {
    rect metal1 $x0 [expr {$y0 - 0.03}] $x1 [expr {$y1 + 0.03}]
    rect metal2 $x0 [expr {$y0 - 0.03}] $x1 [expr {$y1 + 0.03}]
    rect via1 $x0 $y0 $x1 $y1
}

proc shift {dx dy} {
    if {$dx > 0} {move e ${dx}um} elseif {$dx < 0} {move w [expr {-$dx}]um}
    if {$dy > 0} {move n ${dy}um} elseif {$dy < 0} {move s [expr {-$dy}]um}
}

# a kit device with its centre at x y
proc device {name type x y args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$type $name {*}$args
    select cell $name
    lassign [instance list abutment] x0 y0 x1 y1
    shift [expr {$x - ($x0 + $x1) / 2.0}] [expr {$y - ($y0 + $y1) / 2.0}]
    select clear
}

# source and drain strips at pitch p about x, strip 0 on the left
proc strips {x nf p} {
    set list {}
    for {set i 0} {$i <= $nf} {incr i} {lappend list [expr {$x + ($i - $nf / 2.0) * $p}]}
    return $list
}

# via1 on every strip of one parity, inside a metal2 rail from y0 to y1
proc tap_strips {x nf p parity y0 y1} {
    set i 0
    foreach s [strips $x $nf $p] {
        if {$i % 2 == $parity} {via1 [expr {$s - 0.13}] $y0 [expr {$s + 0.13}] $y1}
        incr i
    }
}

# one nfet of l = 0.15 um: gate pads alternate bottom and top, so both rows
# of pads are strapped and tied at each end outside the strips
proc nmos {name x y w nf args} {
    device $name sky130_fd_pr__nfet_01v8 $x $y w $w l 0.15 nf $nf viagb 100 {*}$args
    set half [expr {$nf * 0.24}]
    set top [expr {$y + $w / 2.0}]
    set bottom [expr {$y - $w / 2.0}]
    rect metal1 [expr {$x - $half - 0.53}] [expr {$top + 0.16}] [expr {$x + $half + 0.53}] [expr {$top + 0.39}]
    rect metal1 [expr {$x - $half - 0.53}] [expr {$bottom - 0.39}] [expr {$x + $half + 0.53}] [expr {$bottom - 0.16}]
    foreach side {-1 1} {
        set edge [expr {$x + $side * ($half + 0.415)}]
        rect metal1 [expr {$edge - 0.115}] [expr {$bottom - 0.39}] [expr {$edge + 0.115}] [expr {$top + 0.39}]
    }
}

# via1 on a gate strap, with metal2 from it to y
proc gate_tap {x ybar y} {
    if {$ybar > $y} {
        via1 [expr {$x - 0.13}] $ybar [expr {$x + 0.13}] [expr {$ybar + 0.26}]
        rect metal2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$ybar + 0.26}]
    } else {
        via1 [expr {$x - 0.13}] [expr {$ybar - 0.26}] [expr {$x + 0.13}] $ybar
        rect metal2 [expr {$x - 0.13}] [expr {$ybar - 0.26}] [expr {$x + 0.13}] $y
    }
}

# cross-coupled pair: dummy, a, b, b, a, dummy in one row about y, w = 8 um fingers
# rails on metal2: drains of b above the sources, drains of a below
proc pair {prefix x y} {
    set finger 8
    set units [list dummy 2 a 10 b 10 b 10 a 10 dummy 2]
    set centres {}
    set at $x
    set last 0
    foreach {kind nf} $units {
        set half [expr {$nf * 0.24 + 0.78}]
        if {$last} {set at [expr {$at + $last + $half + 0.6}]} else {set at [expr {$at + $half}]}
        set last $half
        lappend centres $kind $nf $at
    }
    set right [expr {$at + $last}]
    set top [expr {$y + $finger / 2.0}]
    set bottom [expr {$y - $finger / 2.0}]
    set n 0
    foreach {kind nf cx} $centres {
        nmos ${prefix}_$n $cx $y $finger $nf
        switch $kind {
            dummy {
                tap_strips $cx $nf 0.48 0 [expr {$y - 0.6}] [expr {$y + 0.6}]
                tap_strips $cx $nf 0.48 1 [expr {$y - 0.6}] [expr {$y + 0.6}]
                rect metal1 [expr {$cx - $nf * 0.24 - 0.115}] [expr {$bottom - 0.9}] [expr {$cx + $nf * 0.24 + 0.115}] $bottom
            }
            a {
                tap_strips $cx $nf 0.48 0 [expr {$y - 0.6}] [expr {$y + 0.6}]
                tap_strips $cx $nf 0.48 1 [expr {$y - 2.3}] [expr {$y - 1.1}]
                gate_tap $cx [expr {$top + 0.19}] [expr {$y + 2.3}]
            }
            b {
                tap_strips $cx $nf 0.48 0 [expr {$y - 0.6}] [expr {$y + 0.6}]
                tap_strips $cx $nf 0.48 1 [expr {$y + 1.1}] [expr {$y + 2.3}]
                gate_tap $cx [expr {$bottom - 0.19}] [expr {$y - 2.3}]
            }
        }
        incr n
    }
    return $right
}

# via2 and via3 on metal rails, sized for their cut enclosures
proc via2 {x0 y0 x1 y1} {
    rect metal2 [expr {$x0 - 0.05}] [expr {$y0 - 0.05}] [expr {$x1 + 0.05}] [expr {$y1 + 0.05}]
    rect metal3 [expr {$x0 - 0.05}] [expr {$y0 - 0.05}] [expr {$x1 + 0.05}] [expr {$y1 + 0.05}]
    rect via2 $x0 $y0 $x1 $y1
}

proc via3 {x0 y0 x1 y1} {
    rect metal3 [expr {$x0 - 0.05}] [expr {$y0 - 0.05}] [expr {$x1 + 0.05}] [expr {$y1 + 0.05}]
    rect metal4 [expr {$x0 - 0.05}] [expr {$y0 - 0.05}] [expr {$x1 + 0.05}] [expr {$y1 + 0.05}]
    rect via3 $x0 $y0 $x1 $y1
}

proc via4 {x0 y0 x1 y1} {
    rect metal4 [expr {$x0 - 0.2}] [expr {$y0 - 0.2}] [expr {$x1 + 0.2}] [expr {$y1 + 0.2}]
    rect metal5 [expr {$x0 - 0.2}] [expr {$y0 - 0.2}] [expr {$x1 + 0.2}] [expr {$y1 + 0.2}]
    rect via4 $x0 $y0 $x1 $y1
}

# varactor blocks, p and n alternating, each of nf fingers by two rows of 5 um in one well.
# Each block's wells go up on a metal2 rail to their trunk, and its three gate rows strap
# right to tune. The generator's merged well covers the poly heads, so no guard ring is needed
# (varac.5), and taps run down both sides of the array.
proc varactors {x y blocks nf trunk_p trunk_n tune_x} {
    set pitch 13.0
    set half [expr {$nf * 0.84 + 0.325}]
    set cx [expr {$x + $half}]
    for {set k 0} {$k < $blocks} {incr k} {
        set cy [expr {$y + $k * $pitch}]
        device var_$k sky130_fd_pr__cap_var_hvt $cx $cy w 5 l 1 nf $nf m 2 guard 0 dev_sub_dist 0 poverlap 1
        foreach row {-2.775 2.775} {
            via1 [expr {$cx - $half + 0.3}] [expr {$cy + $row - 2.1}] [expr {$cx + $half - 0.3}] [expr {$cy + $row + 2.1}]
        }
        set trunk [expr {$k % 2 ? $trunk_n : $trunk_p}]
        rect metal2 [expr {$cx - $half}] [expr {$cy - 5.2}] [expr {$cx + $half}] [expr {$cy + 5.2}]
        via2 [expr {[lindex $trunk 0] + 0.3}] [expr {$cy - 4.8}] [expr {[lindex $trunk 1] - 0.3}] [expr {$cy + 4.8}]
        foreach row {-5.55 0 5.55} {
            rect metal1 [expr {$cx - $half + 0.685}] [expr {$cy + $row - 0.115}] [expr {$tune_x + 0.5}] [expr {$cy + $row + 0.115}]
        }
    }
    set top [expr {$y + ($blocks - 1) * $pitch}]
    rect metal1 $tune_x [expr {$y - 5.665}] [expr {$tune_x + 0.5}] [expr {$top + 5.665}]
    ptap [expr {$x - 1.2}] [expr {$y - 6.5}] [expr {$x - 0.7}] [expr {$top + 6.5}]
    ptap [expr {$x + 2 * $half + 1.5}] [expr {$y - 6.5}] [expr {$x + 2 * $half + 2.0}] [expr {$top + 6.5}]
}

# metal1 to metal4 at one spot
proc stack {x0 y0 x1 y1} {
    via1 $x0 $y0 $x1 $y1
    via2 $x0 $y0 $x1 $y1
    via3 $x0 $y0 $x1 $y1
}

# substrate tap strip on local interconnect
proc ptap {x0 y0 x1 y1} {
    rect psubdiff $x0 $y0 $x1 $y1
    rect psubdiffcont [expr {$x0 + 0.08}] [expr {$y0 + 0.2}] [expr {$x1 - 0.08}] [expr {$y1 - 0.2}]
    rect locali $x0 $y0 $x1 $y1
}

# mim capacitor with its cell origin at x y; its bottom plate comes up on a metal4 strip
# along the right side. The generator's abutment box sits 0.73 um left of the origin.
proc mim {name x y w} {
    device $name sky130_fd_pr__cap_mim_m3_1 [expr {$x - 0.73}] $y w $w l $w
}

# bank switch between the bottom plates of two mims stacked in the column at its left,
# lower rail to the lower mim, upper rail to the upper one; gate tied out to the right
proc bank_switch {name x y nf plate_x} {
    nmos $name $x $y 10 $nf
    tap_strips $x $nf 0.48 0 [expr {$y - 4.0}] [expr {$y - 1.0}]
    tap_strips $x $nf 0.48 1 [expr {$y + 1.0}] [expr {$y + 4.0}]
    rect metal2 $plate_x [expr {$y - 4.0}] [expr {$x + $nf * 0.24}] [expr {$y - 1.0}]
    rect metal2 $plate_x [expr {$y + 1.0}] [expr {$x + $nf * 0.24}] [expr {$y + 4.0}]
    via2 [expr {$plate_x + 0.05}] [expr {$y - 3.4}] [expr {$plate_x + 0.45}] [expr {$y - 1.6}]
    via2 [expr {$plate_x + 0.05}] [expr {$y + 1.6}] [expr {$plate_x + 0.45}] [expr {$y + 3.4}]
}

# one core: spines, pair, mim column with the bank, varactors; its outer edge at x = 0
proc core {} {
    set spine_p {1 5}
    set spine_n {6 10}
    set column 12.5

    # series mims stacked over the bank, p below n; tank spines up to their top plates
    set w $::series
    set yp [expr {84.6 + ($w + 0.4) / 2.0}]
    set yn [expr {$yp + $w + 3.4}]
    set trunk_n [list [expr {15.5 + $w + 2.9}] [expr {15.5 + $w + 4.9}]]
    set trunk_p [list [expr {15.5 + $w + 6.4}] [expr {15.5 + $w + 8.4}]]
    rect metal3 1 2 5 [expr {$yp + 2}]
    rect metal3 6 2 10 [expr {$yn + 2}]

    # cross-coupled pair
    set right [pair pair 38 5]
    rect metal2 1 2.7 $right 3.9
    rect metal2 6 6.1 $right 7.3
    rect metal2 38 4.4 $right 5.6
    via2 1.5 2.95 4.5 3.65
    via2 6.5 6.35 9.5 7.05
    foreach strap {40 47 54 61} {
        via2 $strap 4.65 [expr {$strap + 1.0}] 5.35
        rect metal3 [expr {$strap - 0.05}] -3 [expr {$strap + 1.05}] 5.4
        via2 $strap -2.65 [expr {$strap + 1.0}] -1.35
    }
    rect metal2 0 -3 74 -1

    # fixed capacitor, i_p on the top plate
    set w $::fixed
    set cx [expr {$column + $w / 2.0 + 0.93}]
    set cy [expr {1 + $w / 2.0 + 0.2}]
    mim cfix $cx $cy $w
    rect metal4 1 [expr {$cy - 2}] [expr {$cx - $w / 2.0}] [expr {$cy + 2}]
    via3 1.5 [expr {$cy - 1.7}] 4.5 [expr {$cy + 1.7}]
    via2 [expr {$cx + $w / 2.0 + 0.48}] 1.2 [expr {$cx + $w / 2.0 + 0.86}] 2.2
    rect metal2 6 1.15 [expr {$cx + $w / 2.0 + 0.91}] 2.25
    via2 6.5 1.2 9.5 2.2

    # bank units: top plates to the tank spines, bottom plates through the switch
    foreach {unit w lower upper nf sx} {1 15.6 31.5 49.0 12 34.5 0 11 64.2 77.1 6 27.5} {
        set cx [expr {$column + $w / 2.0 + 0.93}]
        set plate_x [expr {$cx + $w / 2.0 + 0.43}]
        mim cbank${unit}_p $cx $lower $w
        mim cbank${unit}_n $cx $upper $w
        rect metal4 1 [expr {$lower - 2}] [expr {$cx - $w / 2.0}] [expr {$lower + 2}]
        via3 1.5 [expr {$lower - 1.7}] 4.5 [expr {$lower + 1.7}]
        rect metal4 6 [expr {$upper - 2}] [expr {$cx - $w / 2.0}] [expr {$upper + 2}]
        via3 6.5 [expr {$upper - 1.7}] 9.5 [expr {$upper + 1.7}]
        bank_switch switch$unit $sx [expr {($lower + $upper) / 2.0}] $nf $plate_x
    }

    # switch gates out to on1 and on0 below
    foreach {gate y drop} {37.91 40.0 40.0 29.47 70.4 41.5} {
        rect metal1 $gate $y [expr {$drop + 0.3}] [expr {$y + 0.5}]
        stack [expr {$drop - 0.2}] $y [expr {$drop + 0.2}] [expr {$y + 0.5}]
        rect metal4 [expr {$drop - 0.3}] -3 [expr {$drop + 0.3}] [expr {$y + 0.55}]
    }

    # bank bias resistors, tops on the switch rails, bottoms down to the filtered controls
    foreach {name x y from rail} {bias1_p 44 25.75 37 37.0 bias1_n 47 30.75 37 41.8 bias0_p 50 56.15 28.5 67.2 bias0_n 53 61.15 28.5 72.2} {
        device $name sky130_fd_pr__res_high_po_0p35 $x $y l 22
        via1 [expr {$x - 0.13}] [expr {$y + 11.2}] [expr {$x + 0.13}] [expr {$y + 12.8}]
        rect metal2 $from $rail [expr {$x + 0.16}] [expr {$rail + 1.9}]
        stack [expr {$x - 0.2}] [expr {$y - 12.8}] [expr {$x + 0.2}] [expr {$y - 11.2}]
        rect metal4 [expr {$x - 0.3}] -3 [expr {$x + 0.3}] [expr {$y - 11.1}]
    }

    set w $::series
    foreach {side y spine trunk} [list p $yp $spine_p $trunk_p n $yn $spine_n $trunk_n] {
        set cx [expr {15.5 + $w / 2.0 + 0.93}]
        mim series_$side $cx $y $w
        rect metal4 [lindex $spine 0] [expr {$y - 2}] [expr {$cx - $w / 2.0}] [expr {$y + 2}]
        via3 [expr {[lindex $spine 0] + 0.5}] [expr {$y - 1.7}] [expr {[lindex $spine 1] - 0.5}] [expr {$y + 1.7}]

        # bottom plate out to the well trunk on metal3
        rect metal3 [expr {15.5 + $w + 0.6}] [expr {$y - 2}] [lindex $trunk 1] [expr {$y + 2}]

        # bias resistor between the spines and the mims: tank end down to the spine,
        # well end under the mim to its bottom plate
        set l $::bias_length
        set ry [expr {$y - 3}]
        device bias_$side sky130_fd_pr__res_high_po_0p35 12.7 $ry l $l
        set low [expr {$ry - $l / 2.0}]
        set high [expr {$ry + $l / 2.0}]
        via1 12.57 [expr {$low - 1.9}] 12.83 [expr {$low - 0.2}]
        rect metal2 [lindex $spine 0] [expr {$low - 1.9}] 12.83 [expr {$low - 0.2}]
        via2 [expr {[lindex $spine 0] + 0.5}] [expr {$low - 1.8}] [expr {[lindex $spine 1] - 0.5}] [expr {$low - 0.3}]
        via1 12.57 [expr {$high + 0.2}] 12.83 [expr {$high + 1.9}]
        rect metal2 12.57 [expr {$high + 0.2}] [expr {15.5 + $w + 2.7}] [expr {$high + 1.9}]
        via2 [expr {15.5 + $w + 2.2}] [expr {$high + 0.3}] [expr {15.5 + $w + 2.7}] [expr {$high + 1.8}]
    }

    # varactors over the mims, wells up the trunks, and the tune resistor
    set base [expr {$yn + ($w + 0.4) / 2.0 + 8.7}]
    set strap [expr {$base + 3 * 13.0 + 5.665}]
    set ::height [expr {ceil(($strap + 12.21) * 2) / 2.0}]
    set h $::height
    rect metal3 [lindex $trunk_p 0] [expr {$yp - 2}] [lindex $trunk_p 1] [expr {$base + 3 * 13.0 + 5.2}]
    rect metal3 [lindex $trunk_n 0] [expr {$yn - 2}] [lindex $trunk_n 1] [expr {$base + 3 * 13.0 + 5.2}]
    varactors 13 $base 4 30 $trunk_p $trunk_n 71
    rect metal1 71 [expr {$strap - 0.1}] 71.5 [expr {$h - 10.8}]
    device tune sky130_fd_pr__res_high_po_0p35 71.25 [expr {$h - 8}] l 2.2
    stack 71.05 [expr {$h - 6.7}] 71.45 [expr {$h - 5.1}]
    rect metal4 64 [expr {$h - 6.8}] 74 [expr {$h - 5.0}]

    # tank and centre tap to the inductor at the outer edge
    via3 1.5 36.5 4.5 39.5
    via4 1.5 36.5 4.5 39.5
    rect metal5 0 36 5 40
    via3 6.5 42.1 9.5 45.1
    via4 6.5 42.1 9.5 45.1
    rect metal5 0 41.6 10 45.6
    rect metal5 0 [expr {$h - 4}] 74 $h
}

# a via2 or via3 centred on x y, with the lower metal extended above and below
proc bank_via {cut x y} {
    if {$cut eq "via2"} {
        lassign {metal2 metal3 0.14 0.045 0.025} lower upper half extra ring
    } else {
        lassign {metal3 metal4 0.16 0.03 0.005} lower upper half extra ring
    }
    rect $lower [expr {$x - $half}] [expr {$y - $half - $extra}] [expr {$x + $half}] [expr {$y + $half + $extra}]
    rect $upper [expr {$x - $half - $ring}] [expr {$y - $half - $ring}] [expr {$x + $half + $ring}] [expr {$y + $half + $ring}]
    rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# one bit, mirrored about the centre line cx by side (-1 left, 1 right)
proc bank_bit {bit cx y side on filtered} {
    set yn [expr {$y + 2.8}]
    set yp [expr {$y + 6.9}]

    # inverters, drains on the strip nearer the centre
    foreach {col first second} {5.61 1 2 3.5 3 4} {
        set xc [expr {$cx + $side * $col}]
        set drain [expr {$xc - $side * 0.22}]
        set source [expr {$xc + $side * 0.22}]
        nmos Md$bit$first $xc $yn 1 1
        device Md$bit$second sky130_fd_pr__pfet_01v8 $xc $yp w 2 l 0.15 nf 1 viagt 100
        rect metal1 [expr {$xc - 0.145}] [expr {$yn + 0.66}] [expr {$xc + 0.145}] [expr {$yp - 1.205}]

        # the unused top gate pad is widened to meet the metal1 minimum area
        rect metal1 [expr {$xc - 0.3}] [expr {$yp + 1.205}] [expr {$xc + 0.3}] [expr {$yp + 1.435}]

        # vss ties
        via1 [expr {$xc - 0.6}] [expr {$yn - 1.415}] [expr {$xc + 0.6}] [expr {$yn - 1.155}]
        via1 [expr {$source - 0.13}] [expr {$yn - 0.47}] [expr {$source + 0.13}] [expr {$yn - 0.21}]

        # drains
        via1 [expr {$drain - 0.13}] [expr {$yn + 0.18}] [expr {$drain + 0.13}] [expr {$yn + 0.44}]
        via1 [expr {$drain - 0.13}] [expr {$yp - 0.9}] [expr {$drain + 0.13}] [expr {$yp - 0.64}]
        rect metal2 [expr {$drain - 0.13}] [expr {$yn + 0.15}] [expr {$drain + 0.13}] [expr {$yp - 0.61}]

        # vreg ties
        via1 [expr {$source - 0.13}] [expr {$yp + 0.7}] [expr {$source + 0.13}] [expr {$yp + 0.96}]
        via1 [expr {$source - 0.13}] [expr {$yp + 1.7}] [expr {$source + 0.13}] [expr {$yp + 1.96}]
        rect metal2 [expr {$source - 0.13}] [expr {$yp + 0.67}] [expr {$source + 0.13}] [expr {$yp + 1.99}]
        bank_via via2 $source [expr {$yp + 1.29}]
    }

    set outer [expr {$cx + $side * 5.61}]
    set inner [expr {$cx + $side * 3.5}]

    # band input from the bottom edge
    via1 [expr {$outer + $side * 0.09}] [expr {$yn + 1.1}] [expr {$outer + $side * 0.35}] [expr {$yn + 1.36}]
    rect metal2 [expr {$outer + $side * 0.09}] [expr {$yn + 1.055}] [expr {$outer + $side * 1.615}] [expr {$yn + 1.425}]
    bank_via via2 [expr {$outer + $side * 1.475}] [expr {$yn + 1.24}]
    rect metal3 [expr {$outer + $side * 1.2}] $y [expr {$outer + $side * 1.75}] [expr {$yn + 1.45}]

    # off to the second gate
    via1 [expr {$inner + $side * 0.09}] [expr {$yn + 1.6}] [expr {$inner + $side * 0.35}] [expr {$yn + 1.86}]
    rect metal2 [expr {$inner + $side * 0.09}] [expr {$yn + 1.57}] [expr {$outer - $side * 0.09}] [expr {$yn + 1.89}]

    # on output
    set drain [expr {$inner - $side * 0.22}]
    rect metal2 [expr {$drain - 0.13}] [expr {$yp - 0.61}] [expr {$drain + 0.13}] $on
    bank_via via2 $drain $on

    # filter resistor
    # five snake fingers of l 22.73 extract as one device of l 110, the bends included.
    # the left one is flipped so that its low end faces the inverters.
    set xr [expr {$cx + $side * 10.61}]
    set yr [expr {$y + 12.8}]
    device Rf$bit sky130_fd_pr__res_high_po_0p35 $xr $yr l 22.73 nx 5 snake 1 viagb 100
    if {$side < 0} {
        select cell Rf$bit
        sideways
        select clear
    }
    via1 [expr {$xr - 2}] [expr {$yr - 12.06}] [expr {$xr + 2}] [expr {$yr - 11.8}]

    # the snake ends have no metal, so contacts are added here
    set low [expr {$xr - $side * 1.66}]
    set high [expr {$xr + $side * 1.66}]
    foreach {xe ye} [list $low [expr {$yr - 10.285}] $high [expr {$yr + 10.285}]] {
        rect metal1 [expr {$xe - 0.125}] [expr {$ye - 1.055}] [expr {$xe + 0.125}] [expr {$ye + 1.055}]
        rect viali [expr {$xe - 0.095}] [expr {$ye - 0.99}] [expr {$xe + 0.095}] [expr {$ye + 0.99}]
    }
    via1 [expr {$low - 0.13}] [expr {$yn + 0.4}] [expr {$low + 0.13}] [expr {$yn + 0.66}]
    rect metal2 [expr {$outer - $side * 0.35}] [expr {$yn + 0.37}] [expr {$low + $side * 0.13}] [expr {$yn + 0.7}]
    via1 [expr {$high - 0.13}] [expr {$yr + 10.8}] [expr {$high + 0.13}] [expr {$yr + 11.06}]
    rect metal2 [expr {$high - 0.13}] [expr {$yr + 10.77}] [expr {$high + 0.13}] $filtered
    bank_via via2 $high $filtered

    # filter capacitor, two units stacked with rings bridged
    set xf [expr {$cx + $side * 40.5}]
    set units [list [expr {$y + 6.5}] [expr {$y + 18.99}]]
    foreach yc $units part {0 1} {
        device Mf${bit}_$part sky130_fd_pr__nfet_01v8 $xf $yc l 10 w 10 nf 5 botc 0 viagb 100 viagt 100
        foreach s [strips $xf 5 10.29] {
            rect metal1 [expr {$s - 0.115}] [expr {$yc - 5.6}] [expr {$s + 0.115}] [expr {$yc - 5.1}]
        }
        rect metal1 [expr {$xf - 25.56}] [expr {$yc + 5.005}] [expr {$xf + 25.56}] [expr {$yc + 5.235}]
        via1 [expr {$xf - 0.13}] [expr {$yc + 4.99}] [expr {$xf + 0.13}] [expr {$yc + 5.25}]
    }
    lassign $units lower upper
    via1 [expr {$xf - 25}] [expr {$lower - 5.76}] [expr {$xf + 25}] [expr {$lower - 5.5}]
    rect metal1 [expr {$xf - 26.27}] [expr {$lower + 5.515}] [expr {$xf + 26.27}] [expr {$upper - 5.515}]
    rect metal2 [expr {$xf - 0.13}] [expr {$lower + 4.96}] [expr {$xf + 0.13}] $filtered
    bank_via via2 $xf $filtered
}

# bank control strip, 136 um by 30 um, bit 0 on the left
proc bank {x y} {
    set width 136
    set cx [expr {$x + $width / 2.0}]

    # vss and output rails
    rect metal2 $x $y [expr {$x + $width}] [expr {$y + 2.5}]
    foreach net {on0 on1 off0_filtered off1_filtered} bottom {28.3 26.8 25.3 23.8} {
        rect metal3 [expr {$x + 1}] [expr {$y + $bottom}] [expr {$x + $width - 1}] [expr {$y + $bottom + 1}]
        set rail($net) [expr {$y + $bottom + 0.5}]
    }

    # vreg
    rect metal3 [expr {$cx - 6.05}] [expr {$y + 7.9}] [expr {$cx + 6.05}] [expr {$y + 8.5}]
    rect metal4 [expr {$cx - 2}] [expr {$y + 7.9}] [expr {$cx + 2}] [expr {$y + 30}]
    foreach dx {-0.5 0.5} {bank_via via3 [expr {$cx + $dx}] [expr {$y + 8.2}]}

    bank_bit 0 $cx $y -1 $rail(on0) $rail(off0_filtered)
    bank_bit 1 $cx $y 1 $rail(on1) $rail(off1_filtered)
}

# x of a point px from the left edge of the centre column, or of its mirror image
proc centre_x {x side px} {
    expr {$side ? $x + 56 - $px : $x + $px}
}

proc centre_rect {layer x y side x0 y0 x1 y1} {
    rect $layer [centre_x $x $side $x0] [expr {$y + $y0}] [centre_x $x $side $x1] [expr {$y + $y1}]
}

# stacked vias filling a pad, with both metals of every cut over the whole pad
proc centre_vias {cuts x y side x0 y0 x1 y1} {
    foreach cut $cuts {
        set n [string index $cut end]
        centre_rect metal$n $x $y $side $x0 $y0 $x1 $y1
        centre_rect metal[expr {$n + 1}] $x $y $side $x0 $y0 $x1 $y1
    }
    foreach cut $cuts {
        set inset [dict get {via1 0.06 via2 0.05 via3 0.06 via4 0.2} $cut]
        centre_rect $cut $x $y $side [expr {$x0 + $inset}] [expr {$y0 + $inset}] \
            [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    }
}

proc centre {x y} {
    set c [expr {$x + 28}]

    # current source rows
    # per row: centre, length, pitch, parity of the strips on the upper and lower rails,
    # sources tied to the ring. The right units take the other parity, as mirror images.
    set above {}
    foreach {row l pitch upper lower tie names} {
        107 0.35 0.64 1 0 0 {Mi4a Mq4a}
        84  0.5  0.79 1 0 1 {Mi3a Mq3a}
        61  0.5  0.79 0 1 1 {Mq3b Mi3b}
        38  0.35 0.64 0 1 0 {Mq4b Mi4b}
    } {
        set ry [expr {$y + $row}]
        set half [expr {12.5 * $pitch + 0.13}]
        foreach side {0 1} name $names {
            set cx [centre_x $x $side 11.21]
            device $name sky130_fd_pr__pfet_01v8_lvt $cx $ry w 21 l $l nf 25 botc 0 viagb 100
            tap_strips $cx 25 $pitch [expr {$upper ^ $side}] [expr {$ry + 1}] [expr {$ry + 10}]
            tap_strips $cx 25 $pitch [expr {$lower ^ $side}] [expr {$ry - 10.4}] [expr {$ry - 1.4}]
            rect metal2 [expr {$cx - $half}] [expr {$ry + 0.97}] [expr {$cx + $half}] [expr {$ry + 10.03}]
            rect metal2 [expr {$cx - $half}] [expr {$ry - 10.43}] [expr {$cx + $half}] [expr {$ry - 1.37}]
            if {$above ne {}} {
                set join [expr {min($half, [lindex $above 1])}]
                rect metal2 [expr {$cx - $join}] [expr {$ry + 10}] [expr {$cx + $join}] [expr {[lindex $above 0] - 10.4}]
            }
            set i 0
            foreach s [strips $cx 25 $pitch] {
                if {$tie && $i % 2 == $side} {
                    rect metal1 [expr {$s - 0.115}] [expr {$ry - 11.04}] [expr {$s + 0.115}] [expr {$ry - 10.68}]
                }
                incr i
            }
        }

        # gate straps and rings across both units
        set pad [expr {12 * $pitch + 0.23}]
        set ring [expr {12.5 * $pitch + 0.545}]
        centre_rect metal1 $x $y 0 [expr {11.21 - $pad}] [expr {$row + 10.525}] [expr {44.79 + $pad}] [expr {$row + 10.755}]
        centre_rect metal1 $x $y 0 [expr {11.21 - $ring}] [expr {$row - 11.27}] [expr {44.79 + $ring}] [expr {$row - 11.04}]
        via1 [expr {$c - 1}] [expr {$ry - 11.285}] [expr {$c + 1}] [expr {$ry - 11.025}]
        set above [list $ry $half]
    }
    foreach side {0 1} {
        centre_rect nwell $x $y $side 0.5 26.58 21.92 118.42
    }

    # vbc, vbp and vbpc on metal2 down the middle, on metal3 at the top edge
    foreach {px bottom rows} {
        22.5 25.27 {}
        24   71.48 {84 61}
        32   48.48 {107 38}
    } {
        centre_rect metal2 $x $y 0 [expr {$px - 0.25}] $bottom [expr {$px + 0.25}] 120
        centre_vias via2 $x $y 0 [expr {$px - 0.25}] 119.4 [expr {$px + 0.25}] 120
        centre_rect metal3 $x $y 0 [expr {$px - 0.25}] 119.4 [expr {$px + 0.25}] 121
        foreach row $rows {
            via1 [expr {$x + $px - 0.13}] [expr {$y + $row + 10.51}] [expr {$x + $px + 0.13}] [expr {$y + $row + 10.77}]
        }
    }

    # vreg on metal3 from the top edge to the input rails, on metal2 down the middle, on metal4 to the bottom edge
    centre_rect metal3 $x $y 0 26 64 30 121
    centre_rect metal3 $x $y 0 13 64 43 81
    centre_vias {via1 via2} $x $y 0 27 95.6 29 96.1
    centre_vias via2 $x $y 0 26.5 64.5 29.5 80.5
    foreach side {0 1} {
        centre_vias via2 $x $y $side 13.5 64.5 20.5 80.5
    }
    centre_rect metal2 $x $y 0 26.5 22.45 29.5 81
    centre_vias {via2 via3} $x $y 0 26.5 22.45 29.5 25.05
    centre_rect metal4 $x $y 0 26.5 0 29.5 25.05

    # mid nodes cross over the middle, mid_i on metal3 and mid_q on metal4
    foreach side {0 1} wire {metal3 metal4} cuts {via2 {via2 via3}} {
        centre_vias $cuts $x $y $side 6 86 7 93
        centre_rect $wire $x $y $side 6 55 7 93
        centre_rect $wire $x $y $side 6 55 52.5 56
        centre_vias $cuts $x $y $side 51.5 55 52.5 56
    }

    # centre taps
    # The two crossings cannot share a layer, so ct_q crosses on metal4 and ct_i on metal5
    # over the same mirrored path, and only ct_q needs a via4 at the far spine.
    foreach side {0 1} band {metal4 metal5} cuts {{via2 via3} {via2 via3 via4}} {
        centre_vias {via2 via3 via4} $x $y $side 9.2 109 11.8 116
        centre_rect metal5 $x $y $side 9 19.4 12 116.5
        centre_rect metal5 $x $y $side 0 112 12 116.5
        centre_vias $cuts $x $y $side 14.5 33 18.5 36.4
        centre_rect $band $x $y $side 14.5 27.8 18.5 36.4
        centre_rect $band $x $y $side 14.5 27.8 47 29.8
    }
    centre_vias via4 $x $y 0 44.2 27.8 46.8 29.8

    # coupling pair with dummies, sources and rings to vss
    set ym [expr {$y + 23}]
    foreach side {0 1} pair {Mc1 Mc2} dummy {Mcd1 Mcd2} {
        set cx [centre_x $x $side 12.58]
        set dx [centre_x $x $side 2.26]
        nmos $pair $cx $ym 4 32
        nmos $dummy $dx $ym 4 2
        tap_strips $cx 32 0.48 0 [expr {$ym - 1.8}] [expr {$ym - 0.2}]
        tap_strips $cx 32 0.48 1 [expr {$ym + 0.2}] [expr {$ym + 1.8}]
        foreach parity {0 1} {
            tap_strips $dx 2 0.48 $parity [expr {$ym - 1.8}] [expr {$ym - 0.2}]
        }
        centre_rect metal1 $x $y $side 1.665 20.1 2.855 21
        centre_vias via1 $x $y $side 5 20.025 20 20.405
        centre_rect metal2 $x $y $side 0.5 20.025 20.39 22.83
        centre_rect metal2 $x $y $side 4.77 23.17 20.39 24.83
        centre_rect metal2 $x $y $side 4.77 23.17 19.34 27.6
        centre_rect metal2 $x $y $side 0.5 0 2.5 22.83
    }
    centre_rect metal2 $x $y 0 0 0 56 2.5

    # gate resistors and coupling capacitors
    foreach side {0 1} res {Rc1 Rc2} cap {Cc1 Cc2} {
        device $res sky130_fd_pr__res_high_po_2p85 [centre_x $x $side 24.5] $ym l 1.52
        device $cap sky130_fd_pr__cap_mim_m3_1 [centre_x $x $side 16.5] [expr {$y + 11.5}] w 15.6 l 15.6
        # sideways turns the cap about its bounding box, which is wider than its abutment box
        if {$side} {
            select cell $cap
            sideways
            lassign [instance list abutment] x0 y0 x1 y1
            shift [expr {[centre_x $x 1 16.5] - ($x0 + $x1) / 2.0}] 0
            select clear
        }
        centre_rect metal1 $x $y $side 20.56 20.6 24.295 21.6
        centre_vias {via1 via2} $x $y $side 21.4 20.6 22 21.6
        centre_rect metal3 $x $y $side 21.3 19 22.1 21.7

        # the kit draws the resistor guard ring in local interconnect only
        centre_rect viali $x $y $side 23.6 19.51 24.4 19.68

        # via4 may not sit on the cap's own top plate contact, so the plate is taken out on metal4
        centre_rect metal4 $x $y $side 9 18.9 12 21.8
        centre_vias via4 $x $y $side 9 19.6 12 21.8
    }

    # vbc to the resistor heads, resistor rings to vss
    centre_rect metal1 $x $y 0 22.25 25.2 33.75 25.81
    via1 [expr {$x + 22.37}] [expr {$y + 25.3}] [expr {$x + 22.63}] [expr {$y + 25.56}]
    centre_rect metal1 $x $y 0 23.54 19.45 32.46 19.74
    via1 [expr {$x + 27}] [expr {$y + 19.465}] [expr {$x + 29}] [expr {$y + 19.725}]
    centre_rect metal2 $x $y 0 27 0 29 19.755
}

# assembly: the I core on the left, the Q core its mirror image on the right,
# the current sources and coupling between them and the bank control below

proc pin {name layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make
}

# fixed tank capacitor and series mim sides and the series nodes' bias resistor length, um
set fixed 14.5
set series 28
set bias_length 3.3

load qvco_half
core
save qvco_half

load qvco_core
set width 204
set lift 34
box 0um ${lift}um 0um ${lift}um
getcell qvco_half child 0 0 parent 0 ${lift}um
getcell qvco_half h child 0 0 parent ${width}um ${lift}um
centre 74 31
bank 34 0

foreach side {0 1} {
    set mirror [expr {$side ? -1 : 1}]
    set edge [expr {$side ? $width : 0}]

    # bank controls down onto the strip's rails
    foreach {drop rail} {40 26.8 41.5 28.3 44 23.8 47 23.8 50 25.3 53 25.3} {
        set x [expr {$edge + $mirror * $drop}]
        rect metal4 [expr {$x - 0.3}] $rail [expr {$x + 0.3}] [expr {$lift - 3}]
        via3 [expr {$x - 0.2}] [expr {$rail + 0.2}] [expr {$x + 0.2}] [expr {$rail + 0.8}]
    }

    # centre tap from the sources up to the core's top edge
    set x0 [expr {$edge + $mirror * 68}]
    set x1 [expr {$edge + $mirror * 74}]
    rect metal5 [expr {min($x0, $x1)}] 143 [expr {max($x0, $x1)}] 147.5
    set x1 [expr {$edge + $mirror * 72}]
    rect metal5 [expr {min($x0, $x1)}] 143 [expr {max($x0, $x1)}] [expr {$lift + $height}]

    # vss from the strip's rail up the side
    set x1 [expr {$edge + $mirror * 2}]
    rect metal2 [expr {min($edge, $x1)}] 0 [expr {max($edge, $x1)}] [expr {$lift - 1}]
}
rect metal2 0 0 $width 2.5

# vreg from the sources down to the strip, bias pins up to the top edge, vtune across
rect metal4 100.5 29 103.5 32
foreach {x0 x1} {100 104 96.25 96.75 97.75 98.25 105.75 106.25} {
    rect metal3 $x0 150 $x1 [expr {$lift + $height}]
}
rect metal4 64 [expr {$lift + $height - 6.8}] 140 [expr {$lift + $height - 5}]

# ports
set top [expr {$lift + $height}]
pin vreg metal3 100 [expr {$top - 1}] 104 $top
pin vbc metal3 96.25 [expr {$top - 1}] 96.75 $top
pin vbp metal3 97.75 [expr {$top - 1}] 98.25 $top
pin vbpc metal3 105.75 [expr {$top - 1}] 106.25 $top
pin vtune metal4 88 [expr {$lift + $height - 6.8}] 90 [expr {$lift + $height - 5}]
pin vss metal2 0 0 4 2.5
pin band0 metal3 94.64 0 95.19 1
pin band1 metal3 108.81 0 109.36 1
pin i_p metal5 0 [expr {$lift + 36}] 2 [expr {$lift + 40}]
pin i_n metal5 0 [expr {$lift + 41.6}] 2 [expr {$lift + 45.6}]
pin ct_i metal5 0 [expr {$top - 4}] 2 $top
pin q_p metal5 [expr {$width - 2}] [expr {$lift + 36}] $width [expr {$lift + 40}]
pin q_n metal5 [expr {$width - 2}] [expr {$lift + 41.6}] $width [expr {$lift + 45.6}]
pin ct_q metal5 [expr {$width - 2}] [expr {$top - 4}] $width $top

select top cell
gds write qvco_core.gds
quit -noprompt
