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

# Leave this much room between the columns of a driver
set column_gap 0.3

# Load the shared device and via procedures
source [file join [file dirname [info script]] devices.tcl]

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
