# pg_output layout

# Set the driver sizes (total width in um, fingers) from xschem/pg_driver.sch
set driver_sizes {
    pass_n   {0.42 1}
    pass_p   {20 5}
    off_p    {28 7}
    off_n    {40 10}
    up_on    {3 1}
    up_off   {96 16}
    down_on  {40 8}
    down_off {40 8}
}

# Set the bridge, header and enable inverter sizes
set tap_up_size   {32 8}
set tap_down_size {16 4}
set keeper_size   {0.42 1}
set header_size   {48 12}
set enable_n_size {0.42 1}
set enable_p_size {0.84 1}

# Set the MIM sides in um
set reservoir_side 45
set coupling_side 34

set pitch 0.48

# Coordinates run along a frame, u = origin + dir * v in leg coordinates and
# x = side * u, so one drawing serves both legs (side -1 is leg P) and both
# drivers of a leg (dir -1 faces the axis)
set side 1
set origin 0
set dir 1

# Keep gate bars and spines narrow, as they load the driver nodes
set spine_half 0.085

# Leave this much room between the columns of a driver
set column_gap 0.3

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

# Place a kit device with L = 0.15 and a guard ring, and return its geometry.
# The generator stretches the fingers of a multi-finger device to a 0.48 um
# pitch, while a single finger keeps its contacts 0.22 um off its centre. The
# cell is flipped where the frame runs against x, so stripe 0 always lies
# nearest the frame origin.
proc device {name model total fingers u y} {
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
        w $width l 0.15 nf $fingers guard 1 viadrn $even_cover viasrc $odd_cover]
    set x [expr {$::side * [leg_u $u]}]
    box values 0 0 0 0
    if {$::side * $::dir < 0} {
        getcell $cell h child 0 0 parent [grid $x]um [grid $y]um
    } else {
        getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    }
    identify $name

    if {$fingers == 1} {
        set stripes [list [expr {$u - 0.22}] [expr {$u + 0.22}]]
        set core 0.365
    } else {
        set stripes {}
        for {set i 0} {$i <= $fingers} {incr i} {
            lappend stripes [expr {$u + ($i - $fingers / 2.0) * $::pitch}]
        }
        set core [expr {($fingers - 1) * $::pitch / 2.0 + 0.385}]
    }
    set pad [expr {$width / 2.0 + ($type eq "n" ? 0.275 : 0.32)}]
    set ring_y [expr {$width / 2.0 + ($type eq "n" ? 0.87 : 0.915)}]
    return [dict create u $u y $y w $width nf $fingers type $type stripes $stripes \
        ring_u [expr {$core + 0.51}] ring_y $ring_y pad $pad \
        pad_span [expr {($fingers - 1) * $::pitch / 2.0 + 0.145}]]
}

# Return the half width of a device's bounding box
proc half_width {fingers} {
    if {$fingers == 1} {return 1.055}
    return [expr {($fingers - 1) * $::pitch / 2.0 + 1.075}]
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

# Stand pfets on the vdd rail and hang nfets from the vss rail
proc pfet_y {size} {return [expr {$::p_ring_bottom + [size_width $size] / 2.0 + 0.915}]}
proc nfet_y {size} {return [expr {$::n_ring_top - [size_width $size] / 2.0 - 0.87}]}

# Tie the sources to the rails; the nfet sources under the reservoir also
# reach its bottom plate
proc source_to_rail {dev} {
    if {[dict get $dev type] eq "p"} {
        foreach stripe [stripe_stubs $dev s lower $::vdd_via] {
            via1 $stripe $::vdd_via
        }
        ring_ties $dev bottom
    } else {
        foreach stripe [stripe_stubs $dev s upper $::vss_via] {
            via1 $stripe $::vss_via
            if {abs([leg_u $stripe]) < $::reservoir_side / 2.0 - 0.3} {
                stub $stripe $::vss_via [expr {$::vss_via + 0.64}]
                via2 $stripe [expr {$::vss_via + 0.45}]
            }
        }
        ring_ties $dev top
    }
}

# Draw one inverter stage, pfet below and nfet above, gate spine on the
# inner edge. The drains meet in the channel on a link of their own, or on
# the next stage's spine when drain_spine names it.
proc stage {name n_size p_size n_model p_model inner {drain_spine ""}} {
    set half [expr {max([size_half $n_size], [size_half $p_size])}]
    set u [expr {$inner + $half}]
    set n [device ${name}_n $n_model {*}$n_size $u [nfet_y $n_size]]
    set p [device ${name}_p $p_model {*}$p_size $u [pfet_y $p_size]]

    # Join the gates
    set spine [expr {$inner + 0.265}]
    gate_bars $n $spine
    gate_bars $p $spine
    spine $spine [expr {[bottom_bar $p] - $::spine_half}] [expr {[top_bar $n] + $::spine_half}]

    # Tie the sources
    source_to_rail $n
    source_to_rail $p

    # Join the drains through the channel
    set link [expr {$drain_spine eq "" ? $u + 0.22 : $drain_spine}]
    foreach {dev part level} [list $p upper $::channel_bottom $n lower $::channel_top] {
        bar [stripe_stubs $dev d $part $level] $level $link
        via1 $link $level
    }
    if {$drain_spine eq ""} {
        rect metal1 [expr {$link - 0.13}] $::channel_bottom [expr {$link + 0.13}] $::channel_top
    }

    return [dict create inner $inner outer [expr {$inner + 2 * $half}] spine $spine \
        link $link p_gate_y [bottom_bar $p]]
}

# Run a metal2 track along the channel between two via1 points
proc track {u0 u1} {
    set y $::track_level
    via1 $u0 $y
    via1 $u1 $y
    rect metal2 [expr {min($u0, $u1) - 0.13}] [expr {$y - 0.13}] [expr {max($u0, $u1) + 0.13}] [expr {$y + 0.13}]
}

# Bring an input from a pin at the bottom edge to a stage's spine
proc input_pin {name stage} {
    set u [dict get $stage spine]
    set y [dict get $stage p_gate_y]
    via1 $u $y
    stub $u 0 $y
    label_at $name metal2 $u 0.3 1
}

# Return the width that a driver takes, its last gap included
proc driver_width {} {
    set sizes $::driver_sizes
    set nand [expr {2 * [size_half [dict get $sizes up_on]] + 2 * [size_half [dict get $sizes up_off]]}]
    set off [expr {2 * max([size_half [dict get $sizes off_p]], [size_half [dict get $sizes off_n]])}]
    set pass [expr {2 * [size_half [dict get $sizes pass_p]]}]
    return [expr {$nand + $off + $pass + 4 * $::column_gap + 0.2}]
}

# Draw one tap driver with its output NAND next to the tap at v = 0 and its
# pass gate farthest out, and return the off inverter's spine. The output
# meets the tap's gate spine at v = -0.265 on the pfet side (reach p) or the
# nfet side (reach n). An input named vdd ties the pass gate to the rail.
proc driver {name input reach} {
    set sizes $::driver_sizes
    set tap_spine -0.265

    # Place the NAND, the series pull-downs ending in line with the pull-ups
    set up_on_size [dict get $sizes up_on]
    set up_off_size [dict get $sizes up_off]
    set down_size [dict get $sizes down_on]
    set up_on_half [size_half $up_on_size]
    set nand [expr {2 * $up_on_half + 2 * [size_half $up_off_size]}]
    set down_half [size_half $down_size]
    set up_on [device ${name}_up_on pfet_01v8_hvt {*}$up_on_size $up_on_half [pfet_y $up_on_size]]
    set up_off [device ${name}_up_off pfet_01v8_hvt {*}$up_off_size \
        [expr {$nand - [size_half $up_off_size]}] [pfet_y $up_off_size]]
    set down_on [device ${name}_down_on nfet_01v8 {*}$down_size \
        [expr {$nand - 3 * $down_half}] [nfet_y $down_size]]
    set down_off [device ${name}_down_off nfet_01v8 {*}[dict get $sizes down_off] \
        [expr {$nand - $down_half}] [nfet_y $down_size]]

    # Run the on and offb gate spines straight across the channel
    set on_spine 0.265
    gate_bars $up_on $on_spine
    gate_bars $down_on $on_spine
    spine $on_spine [expr {[bottom_bar $up_on] - $::spine_half}] [expr {[top_bar $down_on] + $::spine_half}]
    set offb_spine [expr {$nand - 0.265}]
    gate_bars $up_off $offb_spine
    gate_bars $down_off $offb_spine
    spine $offb_spine [expr {[bottom_bar $up_off] - $::spine_half}] [expr {[top_bar $down_off] + $::spine_half}]

    # Tie the sources; the upper pull-down's ring faces the rail as well
    source_to_rail $up_on
    source_to_rail $up_off
    source_to_rail $down_off
    ring_ties $down_on top

    # Join the middle node of the pull-downs over their facing halves
    set upper [strap $down_on s upper]
    set lower [strap $down_off d lower]
    set boundary [expr {$nand - 2 * $down_half}]
    rect metal2 [expr {$boundary - 0.75}] [lindex $lower 0] [expr {$boundary + 0.35}] [lindex $upper 1]
    rect metal2 [expr {$boundary + 0.25}] [lindex $lower 0] \
        [expr {[lindex [dict get $down_off stripes] 0] - 0.1}] [lindex $lower 1]

    # Collect the output on a bar at each channel edge, joined above the
    # on pull-up's drain
    set link [lindex [stripes_of $up_on d] 0]
    set p_drains [concat [stripe_stubs $up_on d upper $::channel_bottom] \
        [stripe_stubs $up_off d upper $::channel_bottom]]
    set n_drains [stripe_stubs $down_on d lower $::channel_top]
    if {$reach eq "p"} {
        bar $p_drains $::channel_bottom $tap_spine
        bar $n_drains $::channel_top $link
    } else {
        bar $p_drains $::channel_bottom $link
        bar $n_drains $::channel_top $tap_spine
    }
    via1 $link $::channel_bottom
    via1 $link $::channel_top
    rect metal1 [expr {$link - 0.13}] $::channel_bottom [expr {$link + 0.13}] $::channel_top

    # Draw the off inverter, its drains landing on the offb spine
    set off [stage ${name}_off [dict get $sizes off_n] [dict get $sizes off_p] \
        nfet_01v8 pfet_01v8 [expr {$nand + $::column_gap}] $offb_spine]

    # Place the pass gate
    set pass_size [dict get $sizes pass_p]
    set start [expr {[dict get $off outer] + $::column_gap}]
    set centre [expr {$start + [size_half $pass_size]}]
    set pass_p [device ${name}_pass_p pfet_01v8 {*}$pass_size $centre [pfet_y $pass_size]]
    set pass_n [device ${name}_pass_n nfet_01v8 {*}[dict get $sizes pass_n] $centre \
        [nfet_y [dict get $sizes pass_n]]]
    ring_ties $pass_p bottom
    ring_ties $pass_n top

    # Hold the pfet gate at vss from the nfet's ring and the nfet gate at vdd
    # from the pfet's ring
    set p_spine [expr {$start + 0.265}]
    gate_bars $pass_p $p_spine
    spine $p_spine [expr {[bottom_bar $pass_p] - $::spine_half}] [expr {[top_bar $pass_p] + $::spine_half}]
    set vss_tie [expr {$centre + 0.565}]
    spine $vss_tie [top_bar $pass_p] [ring_edge $pass_n bottom]
    mcon $vss_tie [ring_edge $pass_n bottom]
    set vdd_tie [expr {$start + 0.75}]
    gate_bars $pass_n $vdd_tie
    spine $vdd_tie [ring_edge $pass_p top] [expr {[top_bar $pass_n] + $::spine_half}]
    mcon $vdd_tie [ring_edge $pass_p top]

    # Join the on side of both devices and run it to the on spine
    set on_link [expr {$start + 0.3}]
    bar [stripe_stubs $pass_p d upper $::channel_bottom] $::channel_bottom $on_link
    set on_stripe [centre_via $pass_n s]
    stub $on_stripe $::channel_top [dict get $pass_n y]
    bar [list $on_stripe] $::channel_top $on_link
    via1 $on_link $::channel_bottom
    via1 $on_link $::channel_top
    rect metal1 [expr {$on_link - 0.13}] $::channel_bottom [expr {$on_link + 0.13}] $::channel_top
    track $on_spine $on_link

    # Bring the input to the pfet from below and to the nfet up the outer edge
    set riser [expr {$start + 2 * [size_half $pass_size] - 0.12}]
    set in_stripe [centre_via $pass_n d]
    rect metal2 [expr {$in_stripe - 0.13}] [expr {[dict get $pass_n y] - 0.13}] \
        [expr {$riser + 0.13}] [expr {[dict get $pass_n y] + 0.13}]
    if {$input eq "vdd"} {
        foreach stripe [stripe_stubs $pass_p s lower $::vdd_via] {
            via1 $stripe $::vdd_via
        }
        via1 $riser $::vdd_via
        stub $riser $::vdd_via [dict get $pass_n y]
    } else {
        bar [stripe_stubs $pass_p s lower 0.3] 0.3 $riser
        stub $riser 0.15 [dict get $pass_n y]
        label_at $input metal2 $riser 0.3 1
    }

    return [dict get $off spine]
}

# Draw the bridge taps of one leg and the keeper, the pull-down's gate spine
# facing the inner driver and the pull-up's the outer one
proc tap_column {name up down width} {
    set up_half [size_half $::tap_up_size]
    set down_half [size_half $::tap_down_size]
    set pull_up [device tap_$up pfet_01v8 {*}$::tap_up_size \
        [expr {$width - $up_half}] [pfet_y $::tap_up_size]]
    set pull_down [device tap_$down nfet_01v8 {*}$::tap_down_size \
        $down_half [nfet_y $::tap_down_size]]
    set keeper [device keep_$name nfet_01v8 {*}$::keeper_size \
        [expr {2 * $down_half + [size_half $::keeper_size]}] [nfet_y $::keeper_size]]

    # Bring the tap gates to the channel edges, where the drivers land
    set up_spine [expr {$width - 0.265}]
    gate_bars $pull_up $up_spine
    spine $up_spine [expr {[bottom_bar $pull_up] - $::spine_half}] $::channel_bottom
    via1 $up_spine $::channel_bottom
    label_at gate_$up metal2 $up_spine $::channel_bottom
    set down_spine 0.265
    gate_bars $pull_down $down_spine
    spine $down_spine $::channel_top [expr {[top_bar $pull_down] + $::spine_half}]
    via1 $down_spine $::channel_top
    label_at gate_$down metal2 $down_spine $::channel_top

    # Put the pull-up source on the switched supply
    set band [strap $pull_up s lower]
    foreach stripe [stripes_of $pull_up d] {
        via2 $stripe [expr {[lindex $band 0] + 0.3}]
        via2 $stripe [expr {[lindex $band 0] + 0.9}]
    }
    ring_ties $pull_up bottom
    source_to_rail $pull_down

    # Join the tap drains and the keeper on a leg plate in the channel
    set plate_inner 0.6
    set plate_outer [expr {$up_spine - 0.435}]
    rect metal2 $plate_inner $::channel_bottom $plate_outer $::channel_top
    set band [strap $pull_up d upper]
    foreach stripe [stripes_of $pull_up d] {
        stub $stripe [lindex $band 1] $::channel_bottom
    }
    set band [strap $pull_down d lower]
    foreach stripe [stripes_of $pull_down d] {
        stub $stripe $::channel_top [lindex $band 0]
    }

    # Tie the keeper gate to the pull-up tap's guard ring, which is vdd
    set keeper_spine [expr {[dict get $keeper u] - [dict get $keeper ring_u] + 0.085}]
    gate_bars $keeper $keeper_spine
    set ring_level [ring_edge $pull_up top]
    spine $keeper_spine [expr {$ring_level - 0.115}] [expr {[top_bar $keeper] + $::spine_half}]
    mcon $keeper_spine $ring_level
    set drain [centre_via $keeper d]
    stub $drain $::channel_top [dict get $keeper y]
    source_to_rail $keeper

    # Lift the leg over the keeper to the coupling capacitor's top plate
    set stack_inner [expr {2 * $down_half + 0.05}]
    via_array via2 [expr {$stack_inner + 0.2}] [expr {$::channel_bottom + 0.2}] \
        [expr {$plate_outer - 0.2}] [expr {$::channel_top - 0.2}] 0.6
    via_array via3 [expr {$stack_inner + 0.2}] [expr {$::channel_bottom + 0.2}] \
        [expr {$plate_outer - 0.2}] [expr {$::channel_top - 0.2}] 0.6
    rect metal3 $stack_inner $::channel_bottom $plate_outer $::channel_top
    rect metal4 $stack_inner $::channel_bottom $plate_outer [expr {$::cap_bottom + 1.0}]
    label_at leg$name metal2 1.5 [expr {($::channel_bottom + $::channel_top) / 2.0}]
}

# Draw one leg of the H-bridge between its two drivers
proc leg {name side up down} {
    set ::side $side
    set driver [driver_width]
    set tap_width [expr {max(2 * [size_half $::tap_up_size], \
        2 * ([size_half $::tap_down_size] + [size_half $::keeper_size]))}]
    set tap_inner [expr {$::leg_inner + $driver}]
    set tap_outer [expr {$tap_inner + $tap_width}]

    frame $tap_inner 1
    tap_column $name $up $down $tap_width

    frame $tap_inner -1
    set down_input [leg_u [driver drv_$down vdd n]]
    frame $tap_outer 1
    set up_input [leg_u [driver drv_$up tap_$up p]]

    # Feed both off inverters from the pull-down's tap command
    frame 0 1
    foreach u [list $down_input $up_input] {
        via1 $u $::p_gate_y
        stub $u 0.15 $::p_gate_y
    }
    rect metal2 $down_input 0.17 $up_input 0.43
    label_at tap_$down metal2 [expr {($down_input + $up_input) / 2.0}] 0.3 1

    return [dict create tap_inner $tap_inner tap_outer $tap_outer outer [expr {$tap_outer + $driver}]]
}

# Plan the rows, bottom to top: input pins, vdd rail, pfet row, channel,
# nfet row, vss rail, capacitors
set p_ring_bottom 1.5
set vdd_via [expr {$p_ring_bottom - 0.3}]
set p_gate_y [expr {$p_ring_bottom + 0.915 - 0.32}]
set tallest_p 0
set tallest_n 0
foreach {name size} $driver_sizes {
    if {[string match *_p $name] || [string match up_* $name]} {
        set tallest_p [expr {max($tallest_p, [size_width $size])}]
    } else {
        set tallest_n [expr {max($tallest_n, [size_width $size])}]
    }
}
foreach size [list $tap_up_size $header_size $enable_p_size] {
    set tallest_p [expr {max($tallest_p, [size_width $size])}]
}
foreach size [list $tap_down_size $keeper_size $enable_n_size] {
    set tallest_n [expr {max($tallest_n, [size_width $size])}]
}
set p_row_top [expr {$p_ring_bottom + $tallest_p + 1.83 + 0.18}]
set channel_bottom [expr {$p_row_top + 0.3}]
set track_level [expr {$channel_bottom + 0.9}]
set channel_top [expr {$channel_bottom + 1.8}]
set n_row_bottom [expr {$channel_top + 0.3}]
set n_ring_top [expr {$n_row_bottom + 0.18 + $tallest_n + 1.74}]
set vss_via [expr {$n_ring_top + 0.3}]
set cap_bottom [expr {$n_ring_top + 1.3}]

load pg_output
puts "pg_output: drawing the header and the enable inverter"

# Draw the header on the axis
set side 1
set header_half [size_half $header_size]
set header [device header pfet_01v8_hvt {*}$header_size 0 [pfet_y $header_size]]
set header_spine [expr {-$header_half + 0.265}]
gate_bars $header $header_spine
spine $header_spine [expr {[bottom_bar $header] - $spine_half}] $track_level
set band [strap $header s lower]
foreach stripe [stripes_of $header s] {
    stub $stripe $vdd_via [lindex $band 1]
    via1 $stripe $vdd_via
}
ring_ties $header bottom
set band [strap $header d upper]
foreach stripe [stripes_of $header s] {
    via2 $stripe [expr {[lindex $band 0] + 0.3}]
    via2 $stripe [expr {[lindex $band 1] - 0.3}]
}

# Draw the enable inverter mirrored, so that its inner edge faces the header
set side -1
set enable [stage enable $enable_n_size $enable_p_size nfet_01v8 pfet_01v8 $header_half]
set side 1
track [expr {-[dict get $enable link]}] $header_spine
label_at enable_b metal1 $header_spine [dict get $header y]
set side -1
input_pin bias_en $enable
set side 1
set leg_inner [expr {$header_half + 2 * max([size_half $enable_n_size], [size_half $enable_p_size])}]

# Draw the legs as mirror images about the axis
puts "pg_output: drawing legs P and N"
set leg_p [leg p -1 a b]
set leg_n [leg n 1 c d]
set side 1
frame 0 1
set outer [expr {[dict get $leg_n outer] + 0.1}]

# Join the wells along each row
rect nwell [expr {-$outer}] [expr {$p_ring_bottom - 0.18}] $outer $p_row_top
rect pwell [expr {-$outer}] $n_row_bottom $outer [expr {$n_ring_top + 0.18}]

# Draw the rails and label the supplies
rect metal1 [expr {-$outer}] [expr {$vdd_via - 0.3}] $outer [expr {$p_ring_bottom + 0.2}]
rect metal1 [expr {-$outer}] [expr {$n_ring_top - 0.2}] $outer [expr {$vss_via + 0.3}]
label_at vdd metal1 0 [expr {$vdd_via - 0.1}] 1
label_at vss metal1 0 [expr {$vss_via + 0.1}] 1

# Run the switched supply in metal3 along the foot of the pfet row, from the
# header out to the pull-up taps only
set bus_bottom [expr {$p_ring_bottom + 0.6}]
set bus_top [expr {$p_row_top - 0.2}]
set bus_outer [dict get $leg_n tap_outer]
rect metal3 [expr {-$bus_outer}] $bus_bottom $bus_outer [expr {$bus_bottom + 1.5}]
set header_block [expr {$header_half - 0.5}]
rect metal3 [expr {-$header_block}] $bus_bottom $header_block $bus_top
label_at vdd_sw metal3 0 [expr {$bus_top - 0.3}]

# Draw a MIM capacitor with its bottom plate 0.2 um around the top
proc mim {centre bottom size} {
    set ::side 1
    frame 0 1
    set u0 [expr {$centre - $size / 2.0}]
    set u1 [expr {$centre + $size / 2.0}]
    set top [expr {$bottom + $size}]
    rect mimcap $u0 $bottom $u1 $top
    rect mimcc [expr {$u0 + 0.2}] [expr {$bottom + 0.2}] [expr {$u1 - 0.2}] [expr {$top - 0.2}]
    rect metal4 [expr {$u0 + 0.195}] [expr {$bottom + 0.195}] [expr {$u1 - 0.195}] [expr {$top - 0.195}]
    rect metal3 [expr {$u0 - 0.2}] [expr {$bottom - 0.2}] [expr {$u1 + 0.2}] [expr {$top + 0.2}]
}

# Place the reservoir on the axis and a coupling capacitor on each side
puts "pg_output: drawing the capacitors"
mim 0 $cap_bottom $reservoir_side
set coupling_centre [expr {$reservoir_side / 2.0 + 1.7 + $coupling_side / 2.0}]
mim [expr {-$coupling_centre}] $cap_bottom $coupling_side
mim $coupling_centre $cap_bottom $coupling_side
label_at outp metal3 [expr {-$coupling_centre}] [expr {$cap_bottom - 0.1}] 1
label_at outn metal3 $coupling_centre [expr {$cap_bottom - 0.1}] 1

# Bring the reservoir's top plate down to the switched supply
rect metal4 -3 [expr {$bus_bottom + 0.5}] 3 [expr {$cap_bottom + 1.0}]
via_array via3 -2.6 [expr {$bus_bottom + 0.9}] 2.6 [expr {$bus_top - 0.4}] 0.7

# Extend the reservoir's bottom plate over the vss rail, where the nfet
# sources and a row of vias on the axis reach it
set plate_half [expr {$reservoir_side / 2.0 + 0.2}]
rect metal3 [expr {-$plate_half}] [expr {$n_ring_top - 0.2}] $plate_half $cap_bottom
rect metal2 -2.8 [expr {$vss_via - 0.16}] 4.2 [expr {$vss_via + 0.64}]
for {set u -2.5} {$u < 3.6} {set u [expr {$u + 1.0}]} {
    via1 $u $vss_via
    via2 $u [expr {$vss_via + 0.45}]
}

# Write the layout and its device cells
select top cell
save pg_output
writeall force
gds write pg_output.gds
puts "pg_output: [expr {[box width] * 0.005}] x [expr {[box height] * 0.005}] um"
quit -noprompt
