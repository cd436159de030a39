# Device and via procedures for the layout scripts

set pitch 0.48

# Coordinates run along a frame, u = origin + dir * v in leg coordinates and
# x = side * u, so one drawing serves both legs (side -1 is leg P) and both
# drivers of a leg (dir -1 faces the axis)
set side 1
set origin 0
set dir 1

# Keep gate bars and spines narrow, as they load the driver nodes
set spine_half 0.085

# Snap a number to the 5 nm grid
proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# Set the frame that the drawing procedures use
proc frame {origin dir} {
    set ::origin $origin
    set ::dir $dir
}

# Return the leg coordinate of a frame coordinate
proc leg_u {v} {
    return [expr {$::origin + $::dir * $v}]
}

# Paint a rectangle in frame coordinates
proc rect {layer u0 y0 u1 y1} {
    set x0 [expr {$::side * [leg_u $u0]}]
    set x1 [expr {$::side * [leg_u $u1]}]
    if {$x0 > $x1} {lassign [list $x0 $x1] x1 x0}
    if {$y0 > $y1} {lassign [list $y0 $y1] y1 y0}
    box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    paint $layer
}

# Paint a centred square
proc square {layer u y half} {
    rect $layer [expr {$u - $half}] [expr {$y - $half}] [expr {$u + $half}] [expr {$y + $half}]
}

# Draw one via with its metal
proc via1 {u y} {
    square via1 $u $y 0.13
    rect metal1 [expr {$u - 0.13}] [expr {$y - 0.16}] [expr {$u + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$u - 0.13}] [expr {$y - 0.16}] [expr {$u + 0.13}] [expr {$y + 0.16}]
}

proc via2 {u y} {
    square via2 $u $y 0.14
    square metal2 $u $y 0.19
    square metal3 $u $y 0.19
}

proc via3 {u y} {
    square via3 $u $y 0.16
    square metal3 $u $y 0.2
    square metal4 $u $y 0.2
}

proc mcon {u y} {
    square mcon $u $y 0.085
    rect metal1 [expr {$u - 0.145}] [expr {$y - 0.115}] [expr {$u + 0.145}] [expr {$y + 0.115}]
}

# Fill a rectangle with vias at a pitch
proc via_array {kind u0 y0 u1 y1 step} {
    set count_u [expr {max(1, int(floor(($u1 - $u0) / $step)) + 1)}]
    set count_y [expr {max(1, int(floor(($y1 - $y0) / $step)) + 1)}]
    set start_u [expr {($u0 + $u1 - ($count_u - 1) * $step) / 2.0}]
    set start_y [expr {($y0 + $y1 - ($count_y - 1) * $step) / 2.0}]
    for {set i 0} {$i < $count_u} {incr i} {
        for {set j 0} {$j < $count_y} {incr j} {
            $kind [expr {$start_u + $i * $step}] [expr {$start_y + $j * $step}]
        }
    }
}

# Label a net on a small patch of metal
proc label_at {name layer u y {port 0}} {
    rect $layer [expr {$u - 0.1}] [expr {$y - 0.1}] [expr {$u + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    if {$port} {port make}
}

# Place a kit device with a guard ring, and return its geometry. The
# generator spaces the fingers of a multi-finger device at L + 0.29 um, but
# at least 0.48 um, while a single finger keeps its contacts L / 2 + 0.145 um
# off its centre. The cell is flipped where the frame runs against x, so
# stripe 0 always lies nearest the frame origin.
proc device {name model total fingers u y {length 0.15}} {
    set width [expr {double($total) / $fingers}]
    set type [expr {[string match nfet* $model] ? "n" : "p"}]
    # Cover each stripe with metal1 only on its own terminal's half, so that
    # source and drain metal never run side by side; the generator's drain
    # stripes are the even ones here
    set lower_half "+45"
    set upper_half "-45"
    if {$width < 1.0} {
        set even_cover 100
        set odd_cover 100
    } elseif {$type eq "p"} {
        set even_cover $lower_half
        set odd_cover $upper_half
    } else {
        set even_cover $upper_half
        set odd_cover $lower_half
    }
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model \
        w $width l $length nf $fingers guard 1 viadrn $even_cover viasrc $odd_cover]
    set x [expr {$::side * [leg_u $u]}]
    box values 0 0 0 0
    if {$::side * $::dir < 0} {
        getcell $cell h child 0 0 parent [grid $x]um [grid $y]um
    } else {
        getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    }
    identify $name

    set pitch [finger_pitch $length]
    set stripes {}
    if {$fingers == 1} {
        set offset [expr {$length / 2.0 + 0.145}]
        set stripes [list [expr {$u - $offset}] [expr {$u + $offset}]]
        set outer $offset
        set gate_span 0
    } else {
        for {set i 0} {$i <= $fingers} {incr i} {
            lappend stripes [expr {$u + ($i - $fingers / 2.0) * $pitch}]
        }
        set outer [expr {$fingers * $pitch / 2.0}]
        set gate_span [expr {($fingers - 1) * $pitch / 2.0}]
    }
    set pad [expr {$width / 2.0 + ($type eq "n" ? 0.275 : 0.32)}]
    set ring_y [expr {$width / 2.0 + ($type eq "n" ? 0.87 : 0.915)}]
    return [dict create u $u y $y w $width l $length nf $fingers type $type stripes $stripes \
        ring_u [expr {$outer + 0.655}] ring_y $ring_y pad $pad \
        pad_span [expr {$gate_span + 0.145}]]
}

# Return the generator's finger pitch for a gate length
proc finger_pitch {length} {
    return [expr {max($::pitch, $length + 0.29)}]
}

# Return the half width of a device's bounding box
proc half_width {fingers {length 0.15}} {
    if {$fingers == 1} {return [expr {$length / 2.0 + 0.98}]}
    return [expr {$fingers * [finger_pitch $length] / 2.0 + 0.835}]
}

# Split a size into fingers and finger width
proc size_fingers {size} {return [lindex $size 1]}
proc size_width {size} {return [expr {double([lindex $size 0]) / [lindex $size 1]}]}
proc size_half {size} {return [half_width [size_fingers $size]]}

# Join the top and bottom poly contacts with bars that reach a spine
proc gate_bars {dev spine_u} {
    set u [dict get $dev u]
    set y [dict get $dev y]
    set pad [dict get $dev pad]
    set span [dict get $dev pad_span]
    foreach level [list [expr {$y + $pad}] [expr {$y - $pad}]] {
        set near [expr {min($u - $span, $spine_u - $::spine_half)}]
        set far [expr {max($u + $span, $spine_u + $::spine_half)}]
        rect metal1 $near [expr {$level - $::spine_half}] $far [expr {$level + $::spine_half}]
    }
}

# Draw a vertical metal1 spine
proc spine {u y0 y1} {
    rect metal1 [expr {$u - $::spine_half}] $y0 [expr {$u + $::spine_half}] $y1
}

# Return the levels of a device's top and bottom gate bars
proc top_bar {dev} {return [expr {[dict get $dev y] + [dict get $dev pad]}]}
proc bottom_bar {dev} {return [expr {[dict get $dev y] - [dict get $dev pad]}]}

# Return the level of a guard ring's top or bottom edge
proc ring_edge {dev edge} {
    set sign [expr {$edge eq "top" ? 1 : -1}]
    return [expr {[dict get $dev y] + $sign * ([dict get $dev ring_y] - 0.085)}]
}

# List the stripes of one terminal; even ones are sources, odd ones drains
proc stripes_of {dev terminal} {
    set result {}
    set index 0
    foreach stripe [dict get $dev stripes] {
        if {($index % 2 == 0) == ($terminal eq "s")} {lappend result $stripe}
        incr index
    }
    return $result
}

# Strap one half of a device in metal2, with via1 on one terminal's stripes,
# and return the strap's y range
proc strap {dev terminal half} {
    set u [dict get $dev u]
    set y [dict get $dev y]
    set w [dict get $dev w]
    set stripes [dict get $dev stripes]
    set u0 [expr {[lindex $stripes 0] - 0.16}]
    set u1 [expr {[lindex $stripes end] + 0.16}]
    if {$w < 1.0} {return [list $y $y]}
    if {$half eq "upper"} {
        set y0 [expr {$y + 0.07}]
        set y1 [expr {$y + $w / 2.0 - 0.1}]
    } else {
        set y0 [expr {$y - $w / 2.0 + 0.1}]
        set y1 [expr {$y - 0.07}]
    }
    rect metal2 $u0 $y0 $u1 $y1
    foreach stripe [stripes_of $dev $terminal] {
        for {set level [expr {$y0 + 0.16}]} {$level <= $y1 - 0.16 + 1e-6} {set level [expr {$level + 0.56}]} {
            via1 $stripe $level
        }
    }
    return [list $y0 $y1]
}

# Drop a via on a narrow device's stripe
proc centre_via {dev terminal} {
    set stripe [lindex [stripes_of $dev $terminal] 0]
    via1 $stripe [dict get $dev y]
    return $stripe
}

# Draw a vertical metal2 stub
proc stub {u y0 y1 {half 0.13}} {
    rect metal2 [expr {$u - $half}] $y0 [expr {$u + $half}] $y1
}

# Run one metal2 stub per stripe of a terminal, from via1 along one half of
# the stripe out to a target level. No strap crosses the other terminal's
# stripes, which keeps the gate and drain nets off the supplies.
proc stripe_stubs {dev terminal half target} {
    set y [dict get $dev y]
    set w [dict get $dev w]
    set stripes [stripes_of $dev $terminal]
    foreach stripe $stripes {
        if {$w < 1.0} {
            via1 $stripe $y
            stub $stripe $y $target
            continue
        }
        if {$half eq "upper"} {
            set y0 [expr {$y + 0.07}]
            set y1 [expr {$y + $w / 2.0}]
        } else {
            set y0 [expr {$y - $w / 2.0}]
            set y1 [expr {$y - 0.07}]
        }
        for {set level [expr {$y0 + 0.16}]} {$level <= $y1 - 0.16 + 1e-6} {set level [expr {$level + 0.56}]} {
            via1 $stripe $level
        }
        if {$half eq "upper"} {
            stub $stripe [expr {$y0 + 0.03}] $target
        } else {
            stub $stripe $target [expr {$y1 - 0.03}]
        }
    }
    return $stripes
}

# Join stubs that end on a level with a metal2 bar, reaching out to extra
# points given in the same frame
proc bar {stripes level args} {
    set points [concat $stripes $args]
    set low [expr {[tcl::mathfunc::min {*}$points] - 0.13}]
    set high [expr {[tcl::mathfunc::max {*}$points] + 0.13}]
    rect metal2 $low [expr {$level - 0.16}] $high [expr {$level + 0.16}]
}

# Tie the guard ring side that faces the rail
proc ring_ties {dev edge} {
    set u [dict get $dev u]
    set ring_u [dict get $dev ring_u]
    set level [ring_edge $dev $edge]
    set count [expr {int(floor((2 * $ring_u - 0.5) / 0.5)) + 1}]
    set start [expr {$u - ($count - 1) * 0.25}]
    for {set i 0} {$i < $count} {incr i} {
        mcon [expr {$start + $i * 0.5}] $level
    }
}

# Turn a placed device upside down about its centre, which moves each
# terminal's metal1 to the other half of its stripes
proc flip_vertical {name} {
    select cell $name
    upsidedown
    select clear
}

# Place a kit device as rows of equal fingers inside one guard ring, and
# return its geometry with the centre level of each row. The generator
# stacks the rows at a row's height plus the poly spacing, 0.21 um.
proc device_array {name model total fingers rows u y {length 0.15}} {
    set width [expr {double($total) / $fingers / $rows}]
    set type [expr {[string match nfet* $model] ? "n" : "p"}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model \
        w $width l $length nf $fingers m $rows guard 1 viadrn 100 viasrc 100]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid [expr {$::side * [leg_u $u]}]]um [grid $y]um
    identify $name

    set row_pitch [expr {$width + 0.88 + 0.21}]
    set levels {}
    for {set i 0} {$i < $rows} {incr i} {
        lappend levels [expr {$y + ($i - ($rows - 1) / 2.0) * $row_pitch}]
    }
    set pitch [finger_pitch $length]
    set stripes {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend stripes [expr {$u + ($i - $fingers / 2.0) * $pitch}]
    }
    set ring_y [expr {($rows - 1) * $row_pitch / 2.0 + $width / 2.0 + ($type eq "n" ? 0.87 : 0.915)}]

    # Check the stacking against the generator's own bounding box
    select cell $name
    set drawn [expr {([lindex [box values] 3] - [lindex [box values] 1]) * 0.005}]
    select clear
    if {abs($drawn - 2 * ($ring_y + 0.18)) > 0.011} {
        error "device_array: $name is [format %.3f $drawn] um high, not [format %.3f [expr {2 * ($ring_y + 0.18)}]]"
    }
    return [dict create u $u y $y w $width l $length nf $fingers type $type stripes $stripes \
        levels $levels ring_u [expr {$fingers * $pitch / 2.0 + 0.655}] ring_y $ring_y \
        pad [expr {$width / 2.0 + ($type eq "n" ? 0.275 : 0.32)}] \
        pad_span [expr {($fingers - 1) * $pitch / 2.0 + 0.145}]]
}

# Draw a MIM capacitor from its lower left corner, with the bottom plate
# 0.2 um around the top
proc mim_plate {x0 y0 side} {
    set x1 [expr {$x0 + $side}]
    set y1 [expr {$y0 + $side}]
    rect mimcap $x0 $y0 $x1 $y1
    rect mimcc [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
    rect metal4 [expr {$x0 + 0.195}] [expr {$y0 + 0.195}] [expr {$x1 - 0.195}] [expr {$y1 - 0.195}]
    rect metal3 [expr {$x0 - 0.2}] [expr {$y0 - 0.2}] [expr {$x1 + 0.2}] [expr {$y1 + 0.2}]
}
