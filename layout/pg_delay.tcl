# pg_delay layout

# Set the stage sizes (total width in um, fingers) from xschem/pg_delay_stage.sch
set reset_size     {4 1}
set cascode_size   {16 4}
set switch_size    {8 2}
set precharge_size {1 1}
set reserve_size   {0.5 1}
set restore_p_size {16 4}
set restore_n_size {2 1}

# Draw the 96 source fingers of 0.5/0.5 um as eight rows of twelve
set source_size {48 96}
set source_rows 8
set long_gate 0.5

# Set the header, enable inverter and reservoir sizes from spice/pg_delay.spice
set header_size   {48 12}
set enable_p_size {1 1}
set enable_n_size {1 1}
set reservoir_side 23

# Load the shared device and via procedures
source [file join [file dirname [info script]] devices.tcl]

# Stand pfets on the vdd rail and hang nfets from the vss rail; a short
# device that only feeds the channel may hug the channel instead
proc pfet_y {size} {return [expr {$::p_ring_bottom + [size_width $size] / 2.0 + 0.915}]}
proc nfet_y {size} {return [expr {$::n_ring_top - [size_width $size] / 2.0 - 0.87}]}
proc pfet_high_y {size} {return [expr {$::p_row_top - 0.18 - [size_width $size] / 2.0 - 0.915}]}
proc nfet_low_y {size} {return [expr {$::n_row_bottom + 0.18 + [size_width $size] / 2.0 + 0.87}]}

# Reach a rail from the far edge of a guard ring that does not touch it
proc ring_to_rail {dev edge rail} {
    set u [dict get $dev u]
    set level [ring_edge $dev $edge]
    ring_ties $dev $edge
    set reach [expr {[dict get $dev ring_u] - 0.1}]
    rect metal1 [expr {$u - $reach}] [expr {min($level, $rail) - 0.115}] [expr {$u + $reach}] [expr {max($level, $rail) + 0.115}]
}

# Draw one gate bar of a device, reaching out to a spine. The bar is as high
# as the generator's contact pads, so that a spine meets it without a notch.
proc gate_bar {dev level spine_u} {
    set u [dict get $dev u]
    set span [dict get $dev pad_span]
    set near [expr {min($u - $span, $spine_u - $::spine_half)}]
    set far [expr {max($u + $span, $spine_u + $::spine_half)}]
    rect metal1 $near [expr {$level - 0.115}] $far [expr {$level + 0.115}]
}

# Join both gate bars of a multi-finger device on a spine at its side
proc gate_pair {dev spine_u} {
    gate_bar $dev [top_bar $dev] $spine_u
    gate_bar $dev [bottom_bar $dev] $spine_u
    spine $spine_u [expr {[bottom_bar $dev] - 0.115}] [expr {[top_bar $dev] + 0.115}]
}

# Widen an unused contact pad of a single finger to the minimum metal1 area
proc pad_cover {dev level} {
    set u [dict get $dev u]
    rect metal1 [expr {$u - 0.2}] [expr {$level - 0.115}] [expr {$u + 0.2}] [expr {$level + 0.115}]
}

# Draw a via1 whose metal runs long across rather than along, for a spot
# close under a wide rail
proc via1_across {u y} {
    square via1 $u $y 0.13
    rect metal1 [expr {$u - 0.16}] [expr {$y - 0.13}] [expr {$u + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$u - 0.16}] [expr {$y - 0.13}] [expr {$u + 0.16}] [expr {$y + 0.13}]
}

# Run a metal2 track along the channel between two via1 points
proc track {u0 u1} {
    set y $::track_level
    via1 $u0 $y
    via1 $u1 $y
    rect metal2 [expr {min($u0, $u1) - 0.13}] [expr {$y - 0.13}] [expr {max($u0, $u1) + 0.13}] [expr {$y + 0.13}]
}

# Join the drains of a device in the channel on a bar that reaches a link
proc drains_to {dev stripes_terminal half level link} {
    bar [stripe_stubs $dev $stripes_terminal $half $level] $level $link
}

# Return the centre level of a bias band line, 0 at the bottom
proc band_line {index} {return [expr {$::n_ring_top + 0.4 + 0.7 * $index}]}

# Plan the rows, bottom to top: vdd rail, pfet row, channel, nfet row, vss
# rail under the bias band, source array, vss rail
set source_fingers [expr {[lindex $source_size 1] / $source_rows}]
set source_width [expr {double([lindex $source_size 0]) / [lindex $source_size 1]}]
set source_ring_y [expr {($source_rows - 1) * ($source_width + 1.09) / 2.0 + $source_width / 2.0 + 0.87}]
set stage_width [expr {2 * [half_width $source_fingers $long_gate] + 0.3}]

set p_ring_bottom 1.0
set vdd_via [expr {$p_ring_bottom - 0.3}]
set tallest_p 0
foreach size [list $reset_size $precharge_size $restore_p_size $header_size $enable_p_size] {
    set tallest_p [expr {max($tallest_p, [size_width $size])}]
}
set tallest_n 0
foreach size [list $cascode_size $switch_size $reserve_size $restore_n_size $enable_n_size] {
    set tallest_n [expr {max($tallest_n, [size_width $size])}]
}
set p_row_top [expr {$p_ring_bottom + $tallest_p + 1.83 + 0.18}]
set channel_bottom [expr {$p_row_top + 0.3}]
set track_level [expr {$channel_bottom + 0.6}]
set channel_top [expr {$channel_bottom + 1.2}]
set n_row_bottom [expr {$channel_top + 0.3}]
set n_ring_top [expr {$n_row_bottom + 0.18 + $tallest_n + 1.74}]
set vss_via [expr {$n_ring_top + 0.3}]
set array_bottom [expr {$n_ring_top + 3.6}]
set array_top [expr {$array_bottom + 2 * $source_ring_y}]
set cell_top [expr {$array_top + 0.8}]
set bus_bottom [expr {$vdd_via - 0.3}]
set bus_top [expr {$p_ring_bottom + 0.2}]

# Draw one delay stage: in enters on the channel track from the left and
# out leaves on the link at the right edge, where the next stage's track
# begins
proc draw_stage {} {
    set width $::stage_width
    set out_link [expr {$width - 0.85}]

    # Place the nfet row: reserve, switch, cascode, restore
    set reserve_half [half_width 1 $::long_gate]
    set switch_half [size_half $::switch_size]
    set cascode_half [size_half $::cascode_size]
    set left 0.15
    set reserve [device reserve nfet_01v8 {*}$::reserve_size [expr {$left + $reserve_half}] \
        [nfet_y $::reserve_size] $::long_gate]
    set switch_left [expr {$left + 2 * $reserve_half}]
    set switch [device switch nfet_01v8 {*}$::switch_size [expr {$switch_left + $switch_half}] \
        [nfet_y $::switch_size]]
    set cascode_left [expr {$switch_left + 2 * $switch_half}]
    set cascode [device cascode nfet_01v8_lvt {*}$::cascode_size \
        [expr {$cascode_left + $cascode_half}] [nfet_y $::cascode_size]]
    set restore_n_u [expr {$cascode_left + 2 * $cascode_half + [size_half $::restore_n_size]}]
    set restore_n [device restore_n nfet_01v8 {*}$::restore_n_size $restore_n_u [nfet_low_y $::restore_n_size]]

    # Turn the switch over so that its drain meets the cascode source on the
    # rail side and its source comes down to the channel
    flip_vertical switch

    # Place the pfet row from the right edge: restore, reset, precharge
    set restore_p_u [expr {$width - 0.15 - [size_half $::restore_p_size]}]
    set restore_p [device restore_p pfet_01v8 {*}$::restore_p_size $restore_p_u [pfet_y $::restore_p_size]]
    set reset_u [expr {$restore_p_u - [size_half $::restore_p_size] - [size_half $::reset_size]}]
    set reset [device reset pfet_01v8 {*}$::reset_size $reset_u [pfet_y $::reset_size]]
    set precharge_u [expr {$reset_u - [size_half $::reset_size] - [size_half $::precharge_size]}]
    set precharge [device precharge pfet_01v8 {*}$::precharge_size $precharge_u [pfet_high_y $::precharge_size]]

    # Place the source array above the bias band
    set array_u [expr {$width / 2.0}]
    set source [device_array source nfet_01v8 [lindex $::source_size 0] $::source_fingers \
        $::source_rows $array_u [expr {$::array_bottom + $::source_ring_y}] $::long_gate]

    # Bring in to the switch, reset and precharge gates on one spine
    set in_spine [dict get $switch u]
    gate_bar $switch [bottom_bar $switch] $in_spine
    gate_bar $reset [top_bar $reset] $in_spine
    gate_bar $precharge [top_bar $precharge] $in_spine
    spine $in_spine [top_bar $precharge] [bottom_bar $switch]

    # Join the top and bottom gate contacts of the multi-finger nfets, which
    # the generator alternates at this gate length
    gate_pair $switch [expr {$switch_left + 2 * $switch_half - 0.265}]
    gate_pair $cascode [expr {$cascode_left + 0.265}]
    pad_cover $reset [bottom_bar $reset]
    pad_cover $precharge [bottom_bar $precharge]
    pad_cover $reserve [top_bar $reserve]
    pad_cover $restore_n [top_bar $restore_n]
    track [expr {$out_link - $width}] $in_spine

    # Join upper on one thin bar across the rail ends of the switch drain and
    # cascode source stripes, and bring the precharge drain and the reserve
    # gate to it; a full strap here would load upper with its neighbours
    set upper_level [expr {$::n_ring_top - 0.87 - 0.26}]
    set upper_riser [expr {$switch_left + 2 * $switch_half}]
    set reserve_via [expr {$switch_left + 0.52}]
    set upper_stripes [concat [stripes_of $switch d] [stripes_of $cascode s]]
    foreach stripe $upper_stripes {
        via1 $stripe $upper_level
    }
    bar $upper_stripes $upper_level $reserve_via
    drains_to $precharge d upper $::channel_bottom $upper_riser
    stub $upper_riser [expr {$::channel_bottom - 0.16}] $upper_level
    set reserve_gate [bottom_bar $reserve]
    gate_bar $reserve $reserve_gate $reserve_via
    via1 $reserve_via $reserve_gate
    stub $reserve_via $reserve_gate $upper_level

    # Tie the reserve's own diffusions to the rail
    foreach terminal {s d} {
        foreach stripe [stripe_stubs $reserve $terminal upper $::vss_via] {
            via1 $stripe $::vss_via
        }
    }

    # Join mid: the cascode drains and the reset drain meet on a link, which a
    # track takes to the restoring inverter's gate spine
    set mid_link [expr {[dict get $cascode u] + 0.24}]
    drains_to $cascode d lower $::channel_top $mid_link
    drains_to $reset d upper $::channel_bottom $mid_link
    via1 $mid_link $::channel_bottom
    via1 $mid_link $::channel_top
    rect metal1 [expr {$mid_link - 0.13}] $::channel_bottom [expr {$mid_link + 0.13}] $::channel_top
    set restore_spine [expr {$restore_n_u - 0.22}]
    gate_pair $restore_p [expr {$restore_p_u - [size_half $::restore_p_size] + 0.265}]
    gate_bar $restore_p [top_bar $restore_p] $restore_spine
    gate_bar $restore_n [bottom_bar $restore_n] $restore_spine
    spine $restore_spine [top_bar $restore_p] [bottom_bar $restore_n]
    track $mid_link $restore_spine

    # Join out on the link at the right edge
    drains_to $restore_p d upper $::channel_bottom $out_link
    drains_to $restore_n d lower $::channel_top $out_link
    via1 $out_link $::channel_bottom
    via1 $out_link $::channel_top
    rect metal1 [expr {$out_link - 0.13}] $::channel_bottom [expr {$out_link + 0.13}] $::channel_top

    # Tie the pull-up sources: reset and precharge to vdd, the restoring
    # pull-up to the switched supply bus
    foreach dev [list $reset $precharge] {
        foreach stripe [stripe_stubs $dev s lower $::vdd_via] {
            via1 $stripe $::vdd_via
        }
    }
    ring_ties $reset bottom
    ring_to_rail $precharge bottom $::p_ring_bottom
    set bus_level [expr {($::bus_bottom + $::bus_top) / 2.0}]
    foreach stripe [stripe_stubs $restore_p s lower $bus_level] {
        via2 $stripe $bus_level
    }
    ring_ties $restore_p bottom

    # Tie the restoring pull-down source and the nfet rings to the vss rail
    foreach stripe [stripe_stubs $restore_n s upper $::vss_via] {
        via1 $stripe $::vss_via
    }
    foreach dev [list $reserve $switch $cascode] {
        ring_ties $dev top
    }
    ring_to_rail $restore_n top $::n_ring_top

    # Bring the switch source down to the channel and up to the source array
    set source_riser $switch_left
    drains_to $switch s lower $::channel_top $source_riser
    set row_levels [dict get $source levels]
    set first_row [lindex $row_levels 0]
    set last_row [lindex $row_levels end]
    set source_bar [expr {$first_row - 0.7}]
    stub $source_riser [expr {$::channel_top - 0.16}] $source_bar

    # Comb the array: its drains down to a bar below the first row, its
    # sources up to a bar on the top rail
    set drains [stripes_of $source d]
    set sources [stripes_of $source s]
    foreach level $row_levels {
        foreach stripe [dict get $source stripes] {
            via1 $stripe $level
        }
    }
    foreach stripe $drains {
        stub $stripe [expr {$source_bar - 0.16}] [expr {$last_row + 0.16}]
    }
    bar [concat $drains $source_riser] $source_bar
    set top_bar [expr {$::array_top + 0.3}]
    foreach stripe $sources {
        stub $stripe [expr {$first_row - 0.16}] [expr {$top_bar + 0.16}]
        via1 $stripe $top_bar
    }
    bar $sources $top_bar
    ring_ties $source bottom
    ring_ties $source top

    # Join the array's gates along every row edge onto a spine over the
    # ring's far side
    set pad [dict get $source pad]
    set gate_spine [expr {$array_u + [dict get $source ring_u] - 0.085}]
    gate_bar $source [expr {$first_row - $pad}] $gate_spine
    gate_bar $source [expr {$last_row + $pad}] $gate_spine
    foreach level [lrange $row_levels 0 end-1] {
        set near [expr {$array_u - [dict get $source pad_span]}]
        rect metal1 $near [expr {$level + $pad - $::spine_half}] [expr {$gate_spine + $::spine_half}] \
            [expr {$level + 1.09 + $::source_width - $pad + $::spine_half}]
    }
    spine $gate_spine [expr {$first_row - $pad}] [expr {$last_row + $pad}]

    # Draw the rails, the bias band and the switched supply bus over the vdd rail
    rect metal1 0 [expr {$::vdd_via - 0.3}] $width [expr {$::p_ring_bottom + 0.2}]
    rect metal1 0 [expr {$::n_ring_top - 0.2}] $width [expr {$::array_bottom + 0.2}]
    rect metal1 0 [expr {$::array_top - 0.2}] $width $::cell_top
    for {set index 0} {$index < 5} {incr index} {
        set level [band_line $index]
        rect metal3 0 [expr {$level - 0.2}] $width [expr {$level + 0.2}]
    }
    rect metal3 0 $::bus_bottom $width $::bus_top

    # Tie the band's vss lines to the rail below them
    set shield_stack [expr {$cascode_left - 0.3}]
    stub $shield_stack [expr {[band_line 0] - 0.19}] [expr {[band_line 4] + 0.19}] 0.19
    foreach index {0 2 4} {
        via2 $shield_stack [band_line $index]
    }
    foreach index {1 3} {
        via1 $shield_stack [band_line $index]
    }

    # Drop vcn onto the cascode gate and vbn onto the array's gate spine
    set vcn_drop [expr {[dict get $cascode u] + 0.5}]
    set cascode_gate [top_bar $cascode]
    gate_bar $cascode $cascode_gate $vcn_drop
    via1_across $vcn_drop [expr {$cascode_gate - 0.03}]
    stub $vcn_drop [expr {$cascode_gate - 0.16}] [expr {[band_line 1] + 0.19}]
    via2 $vcn_drop [band_line 1]
    set array_gate $first_row
    via1 $gate_spine $array_gate
    stub $gate_spine [expr {[band_line 3] - 0.19}] [expr {$array_gate + 0.16}]
    via2 $gate_spine [band_line 3]

    # Join the wells along the stage
    rect nwell 0 [expr {$::p_ring_bottom - 0.18}] $width $::p_row_top
    rect pwell 0 $::n_row_bottom $width [expr {$::array_top + 0.18}]
}

# Draw the stage once as a cell of its own; its file is removed first
# because Magic would load a stale one
file delete -force pg_delay_stage.mag
load pg_delay_stage
puts "pg_delay: drawing one stage"
set side 1
frame 0 1
draw_stage
save pg_delay_stage

load pg_delay
puts "pg_delay: placing the stages, the header and the reservoir"

# Plan the end block: enable inverter and header in the device rows, the
# reservoir above them
set mim_left 0.4
set first_stage [expr {$mim_left + $reservoir_side + 0.2 + 1.3}]
set inverter_u [expr {0.3 + max([size_half $enable_n_size], [size_half $enable_p_size])}]
set header_half [size_half $header_size]
set header_u [expr {$inverter_u + max([size_half $enable_n_size], [size_half $enable_p_size]) + 0.3 + $header_half}]

# Place the three stages and the dummy in signal order, all alike
set names {stage1 stage2 stage3 dummy}
for {set index 0} {$index < 4} {incr index} {
    box values 0 0 0 0
    getcell pg_delay_stage child 0 0 parent [grid [expr {$first_stage + $index * $stage_width}]]um 0
    identify [lindex $names $index]
}

# Draw the enable inverter
set enable_n [device enable_n nfet_01v8 {*}$enable_n_size $inverter_u [nfet_y $enable_n_size]]
set enable_p [device enable_p pfet_01v8 {*}$enable_p_size $inverter_u [pfet_y $enable_p_size]]
set enable_spine [expr {$inverter_u - max([size_half $enable_n_size], [size_half $enable_p_size]) + 0.265}]
gate_bars $enable_n $enable_spine
gate_bars $enable_p $enable_spine
spine $enable_spine [expr {[bottom_bar $enable_p] - $spine_half}] [expr {[top_bar $enable_n] + $spine_half}]
foreach stripe [stripe_stubs $enable_p s lower $vdd_via] {
    via1 $stripe $vdd_via
}
ring_ties $enable_p bottom
foreach stripe [stripe_stubs $enable_n s upper $vss_via] {
    via1 $stripe $vss_via
}
ring_ties $enable_n top
set enable_link [expr {$inverter_u + 0.22}]
drains_to $enable_p d upper $channel_bottom $enable_link
drains_to $enable_n d lower $channel_top $enable_link
via1 $enable_link $channel_bottom
via1 $enable_link $channel_top
rect metal1 [expr {$enable_link - 0.13}] $channel_bottom [expr {$enable_link + 0.13}] $channel_top
via1 $enable_spine [bottom_bar $enable_p]
stub $enable_spine 0 [bottom_bar $enable_p]
label_at bias_en metal2 $enable_spine 0.3 1

# Draw the header: source to vdd, drain to the switched supply
set header [device header pfet_01v8_hvt {*}$header_size $header_u [pfet_y $header_size]]
set header_spine [expr {$header_u - $header_half + 0.265}]
gate_bars $header $header_spine
spine $header_spine [expr {[bottom_bar $header] - $spine_half}] $track_level
track $enable_link $header_spine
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
set header_block [expr {$header_half - 0.5}]
set block_top [expr {[lindex $band 1] - 0.05}]
rect metal3 [expr {$header_u - $header_block}] $bus_bottom $first_stage $bus_top
rect metal3 [expr {$header_u - $header_block}] $bus_bottom [expr {$header_u + $header_block}] $block_top

# Keep the reservoir 1.34 um clear of the switched supply's metal3
set mim_bottom [expr {$block_top + 1.45}]

# Draw the reservoir over the end block, its top plate down to the
# switched supply and its bottom plate out to the band's vss lines
mim_plate $mim_left $mim_bottom $reservoir_side
rect metal4 [expr {$header_u - 3}] [expr {$bus_bottom + 0.5}] [expr {$header_u + 3}] [expr {$mim_bottom + 1.0}]
via_array via3 [expr {$header_u - 2.6}] [expr {$bus_bottom + 0.9}] [expr {$header_u + 2.6}] \
    [expr {$block_top - 0.4}] 0.7
foreach index {0 2 4} {
    set level [band_line $index]
    rect metal3 [expr {$mim_left + $reservoir_side}] [expr {$level - 0.2}] [expr {$first_stage + 0.1}] [expr {$level + 0.2}]
}

# Draw the end block's rails and wells
rect metal1 0 [expr {$vdd_via - 0.3}] $first_stage [expr {$p_ring_bottom + 0.2}]
rect metal1 0 [expr {$n_ring_top - 0.2}] $first_stage [expr {$array_bottom + 0.2}]
rect nwell 0 [expr {$p_ring_bottom - 0.18}] $first_stage $p_row_top
rect pwell 0 $n_row_bottom $first_stage [expr {$n_ring_top + 0.18}]

# Let the taps leave downwards on metal4, each from the track that its
# stage's out link starts
set tap_offset [expr {$stage_width - 0.4}]
foreach index {0 1 2} {
    set tap [expr {$first_stage + $index * $stage_width + $tap_offset}]
    rect metal2 [expr {$tap - 0.7}] [expr {$track_level - 0.19}] [expr {$tap + 0.19}] [expr {$track_level + 0.19}]
    via2 $tap $track_level
    rect metal3 [expr {$tap - 0.2}] [expr {$track_level - 0.8}] [expr {$tap + 0.2}] [expr {$track_level + 0.19}]
    via3 $tap [expr {$track_level - 0.6}]
    rect metal4 [expr {$tap - 0.15}] 0 [expr {$tap + 0.15}] [expr {$track_level - 0.4}]
    label_at t[expr {$index + 1}] metal4 $tap 0.3 1
}

# Label the remaining ports
label_at fire metal2 [expr {$first_stage - 0.85}] $track_level 1
label_at vdd metal1 [expr {$first_stage / 2.0}] [expr {$vdd_via - 0.1}] 1
label_at vss metal1 [expr {$first_stage / 2.0}] [expr {$n_ring_top + 1.5}] 1
label_at vcn metal3 [expr {$first_stage + 0.15}] [band_line 1] 1
label_at vbn metal3 [expr {$first_stage + 0.15}] [band_line 3] 1

# Write the layout and its device cells
select top cell
save pg_delay
writeall force
gds write pg_delay.gds
puts "pg_delay: [expr {[box width] * 0.005}] x [expr {[box height] * 0.005}] um"
quit -noprompt
