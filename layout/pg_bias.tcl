# pg_bias layout

source [file join [file dirname [info script]] devices.tcl]

# Set the unit row. Each place holds one 0.5/0.5 um nfet with the nets of
# its left and right contacts, and a vbn contact goes up to the gate bar.
set unit_pitch 1.4
set bar_via 0.58
set reference_units {
    dummy       {vss vss}
    ref_trim0_1 {vbn net2}
    ref_trim1_1 {vbn net6}
    ref_trim0_2 {net2 net3}
    ref_base    {vbn net1}
    ref_trim2   {vbn net8}
    ref_trim0_3 {net3 net4}
    ref_trim1_2 {net6 net7}
    ref_trim0_4 {net4 net5}
    dummy       {vss vss}
}
set sink_units {
    sink_trim0_1 {sink net10}
    sink_base_1  {sink net9}
    sink_trim2_1 {sink net13}
    sink_trim1   {sink net12}
    sink_trim2_2 {sink net13}
    sink_base_2  {sink net9}
    sink_trim0_2 {net10 net11}
}

# Mirror the replica's half row about its centre, so each of its devices
# shares one centroid
set replica_half {base trim2 base trim2 trim1 base trim2 trim0 base trim2 trim1}
set replica_nets {base net17 trim0 net18 trim1 net19 trim2 net20}
set replica_units {}
set index 0
foreach part [concat $replica_half [lreverse $replica_half]] {
    lappend replica_units replica_${part}_[incr index] [list replica [dict get $replica_nets $part]]
}
set units [concat $reference_units $sink_units $replica_units {dummy {vss vss}}]

# Set the channel rows, with the nets that reach the unit row on rows 0 to 7
set rows {
    net2 0 net3 1 net4 2 net6 3 net1 4 net5 5 net7 6 net8 7
    net10 0 sink 1 net9 4 net11 5 net12 6 net13 7
    replica 3 net17 4 net18 5 net19 6 net20 2
    vbn 8 trim0 9 trim1 10 net14 11 net15 11 net16 11 enable_b 11
    trim2 12 bias_en 13 vdd 14 vcp 15 vcn 16
}
set row_count 17
set row_pitch 0.5
set first_row -1.0
proc row_y {net} {return [expr {$::first_row - $::row_pitch * [dict get $::rows $net]}]}
set rail_y [expr {$first_row - $row_pitch * $row_count}]

# Set the device row, left to right: name, model, width, length, the nets of
# the left contact, right contact and gate, and the gap before it
set devices {
    switch_base         nfet_01v8      1    0.15 net1   vss     vdd      0.3
    switch_trim0        nfet_01v8      1    0.15 net5   vss     trim0    0.3
    switch_trim1        nfet_01v8      1    0.15 net7   vss     trim1    0.3
    switch_trim2        nfet_01v8      1    0.15 net8   vss     trim2    0.3
    sink_switch_base    nfet_01v8      2    0.15 net9   vss     vdd      0.8
    sink_switch_trim0   nfet_01v8      2    0.15 net11  vss     trim0    0.3
    sink_switch_trim1   nfet_01v8      2    0.15 net12  vss     trim1    0.3
    sink_switch_trim2   nfet_01v8      2    0.15 net13  vss     trim2    0.3
    sink_enable         nfet_01v8      1    0.15 sink   vcp     bias_en  0.3
    feed_diode          pfet_01v8      2    0.25 vcp    vdd     vcp      1.5
    feed_off            pfet_01v8_hvt  0.42 0.15 vdd    vcp     bias_en  0.6
    feed                pfet_01v8      6    0.25 vcn    vdd     vcp      0.6
    enable_p            pfet_01v8      0.84 0.15 vdd    enable_b bias_en 0.6
    enable_n            nfet_01v8      0.42 0.15 enable_b vss   bias_en  1.5
    hold                nfet_01v8      0.42 0.15 vcn    vss     enable_b 0.3
    replica_cascode_top nfet_01v8_lvt  0.42 0.15 vcn    net14   vcn      0.3
    replica_cascode_mid nfet_01v8_lvt  0.42 0.15 net14  net15   vcn      0.3
    replica_cascode_bot nfet_01v8_lvt  0.42 0.15 net15  net16   vcn      0.3
    replica_switch      nfet_01v8      1    0.15 net16  replica bias_en  0.3
    reserve_cascode     nfet_01v8      5    5    vss    vss     vcn      0.3
    reserve             nfet_01v8      8    20   vss    vss     vbn      0.3
    replica_switch_base nfet_01v8      8    0.15 net17  vss     vdd      0.3
    replica_switch_trim0 nfet_01v8     8    0.15 net18  vss     trim0    0.3
    replica_switch_trim1 nfet_01v8     8    0.15 net19  vss     trim1    0.3
    replica_switch_trim2 nfet_01v8     8    0.15 net20  vss     trim2    0.3
}

# Record the metal2 of every channel stub and the via pad at its row, so
# that two nets that come too close can be refused
set stubs {}
set points [dict create]
set faults {}
proc note_stub {net u y0 y1 {half 0.13}} {
    lappend ::stubs [list $net [expr {$u - $half}] [expr {min($y0, $y1)}] [expr {$u + $half}] [expr {max($y0, $y1)}]]
    lappend ::stubs [list $net [expr {$u - 0.13}] [expr {$y1 - 0.16}] [expr {$u + 0.13}] [expr {$y1 + 0.16}]]
}
proc note_point {net u} {dict lappend ::points $net $u}

load pg_bias
puts "pg_bias: drawing the unit row"

# Place the units and tie each contact up to the gate bar or down to its row
# The unit has a gate contact at the top only, which keeps the drain stubs
# clear of gate metal below. The generator then centres the cell between
# the contact and the bottom poly end, so the unit is placed 0.155 um higher
# to keep its channel on the row's centre line.
set unit [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 0.5 l 0.5 nf 1 guard 0 viadrn 100 viasrc 100 topc 1 botc 0]
set count 0
set gate_spans {}
set span_start ""
foreach {name nets} $units {
    set x [expr {$count * $unit_pitch}]
    box values 0 0 0 0
    getcell $unit child 0 0 parent [grid $x]um 0.155um
    identify ${name}_$count
    if {$name eq "dummy"} {
        rect metal1 [expr {$x - 0.51}] -0.25 [expr {$x + 0.51}] 1.0
        if {$span_start ne ""} {lappend gate_spans [list $span_start [expr {$x - $unit_pitch}]]}
        set span_start ""
    } else {
        if {$span_start eq ""} {set span_start $x}
        foreach net $nets sign {-1 1} {
            set stripe [expr {$x + $sign * 0.395}]
            via1 $stripe 0
            if {$net eq "vbn"} {
                stub $stripe 0 $bar_via
                via1 $stripe $bar_via
                continue
            }

            # Run the stub 10 nm outward, which leaves room for a device's
            # stub under the unit centre
            set drop [expr {$x + $sign * 0.405}]
            stub $drop 0 [row_y $net] 0.1
            via1 $drop [row_y $net]
            note_stub $net $drop 0 [row_y $net] 0.1
            note_point $net $drop
        }
    }
    incr count
}
set row_end [expr {($count - 1) * $unit_pitch}]
set inner_dummy [expr {[llength $reference_units] / 2 - 1}]

# Join the gates on bars above the units, bridged over the inner dummy in metal2
foreach span $gate_spans {
    lassign $span left right
    rect metal1 [expr {$left - 0.3}] 0.41 [expr {$right + 0.3}] 0.75
}
set bridge_left [lindex $gate_spans 0 1]
set bridge_right [lindex $gate_spans 1 0]
via1 $bridge_left $bar_via
via1 $bridge_right $bar_via
rect metal2 $bridge_left [expr {$bar_via - 0.13}] $bridge_right [expr {$bar_via + 0.13}]

# Bring vbn down to its row over the inner dummy
set vbn_drop [expr {($bridge_left + $bridge_right) / 2.0}]
stub $vbn_drop [expr {$bar_via - 0.13}] [row_y vbn]
via1 $vbn_drop [row_y vbn]
note_stub vbn $vbn_drop 0 [row_y vbn]
note_point vbn $vbn_drop

# Draw the substrate tap over the unit row
set tap_left -1.4
rect psubdiff [expr {$tap_left - 0.13}] 1.08 [expr {$row_end + 0.73}] 1.32
rect locali [expr {$tap_left - 0.08}] 1.115 [expr {$row_end + 0.68}] 1.285
rect psubdiffcont $tap_left 1.115 [expr {$row_end + 0.6}] 1.285
rect metal1 $tap_left 1.0 [expr {$row_end + 0.6}] 1.4
for {set u [expr {$tap_left + 0.3}]} {$u < $row_end + 0.4} {set u [expr {$u + 0.5}]} {
    mcon $u 1.2
}
label_at vss metal1 [expr {$tap_left + 0.9}] 1.2 1

# Tie a contact to a rail or run it up to its row
proc terminal {dev index half net} {
    set kind [expr {$index == 0 ? "s" : "d"}]
    set to_rail [expr {$net eq "vss" || ($net eq "vdd" && [dict get $dev type] eq "p")}]
    set target [expr {$net eq "vss" ? $::rail_y : [row_y $net]}]
    set stripes [stripe_stubs $dev $kind $half $target]

    # Close the gap that the generic stub leaves above a lower via
    if {$half eq "lower" && [dict get $dev w] >= 1.0} {
        set bottom [expr {[dict get $dev y] - [dict get $dev w] / 2.0 + 0.1}]
        foreach stripe $stripes {stub $stripe $bottom [dict get $dev y]}
    }
    foreach stripe $stripes {
        if {$to_rail} {via1 $stripe $::rail_y}
        if {$net eq "vss"} continue
        via1 $stripe $target
        note_stub $net $stripe [dict get $dev y] $target
        note_point $net $stripe
    }
}

# Place the devices hanging from the rail, their ring tops on it
puts "pg_bias: drawing the device row"
set edge -1.2
set runs {}
set p_bottom 0
foreach {name model width length left right gate gap} $devices {
    set half [half_width 1 $length]
    set u [expr {$edge + $gap + $half}]

    # Move a contact that reaches the unit rows under the centre of a unit,
    # skipping the inner dummy that carries vbn
    set offset [expr {$length / 2.0 + 0.145}]
    foreach net [list $left $right] sign {-1 1} {
        if {![dict exists $rows $net] || [dict get $rows $net] > 7} continue
        set place [expr {int(ceil(($u + $sign * $offset) / $unit_pitch - 1e-6))}]
        if {$place == $inner_dummy} {incr place}
        if {$place < $count} {set u [expr {$place * $unit_pitch - $sign * $offset}]}
    }
    set edge [expr {$u + $half}]
    set type [expr {[string match nfet* $model] ? "n" : "p"}]
    set ring_offset [expr {$type eq "n" ? 0.785 : 0.83}]
    set y [expr {$rail_y - $width / 2.0 - $ring_offset}]
    set dev [device $name $model $width 1 $u $y $length]
    puts "pg_bias: placed $name at [format %.3f $u] um"

    # Choose the half of each contact that carries metal1
    set covered [expr {$width >= 1.0}]
    set halves [expr {!$covered ? {upper upper} : ($type eq "n" ? {upper lower} : {lower upper})}]
    terminal $dev 0 [lindex $halves 0] $left
    terminal $dev 1 [lindex $halves 1] $right

    # Bring the gate up from the end of its top bar. The poly joins the
    # bottom contact, so no spine is drawn, which keeps the wake nodes light.
    # A short gate keeps its bottom bar, as its pad alone is below the metal1
    # minimum area.
    set spine_u [expr {$u - $length / 2.0 - 0.715}]
    if {$length < 1.0} {
        gate_bars $dev $spine_u
    } else {
        set level [top_bar $dev]
        rect metal1 [expr {$spine_u - $spine_half}] [expr {$level - $spine_half}] \
            [expr {$u + [dict get $dev pad_span]}] [expr {$level + $spine_half}]
    }
    via1 $spine_u [top_bar $dev]
    stub $spine_u [top_bar $dev] [row_y $gate]
    via1 $spine_u [row_y $gate]
    note_stub $gate $spine_u [top_bar $dev] [row_y $gate]
    note_point $gate $spine_u

    ring_ties $dev top

    # Extend the run of devices of one type, which shares one rail
    if {[llength $runs] && [lindex $runs end 0] eq $type} {
        lset runs end 2 $edge
    } else {
        lappend runs [list $type [expr {$u - $half}] $edge]
    }
    if {$type eq "p"} {set p_bottom [expr {min($p_bottom, $y - $width / 2.0 - 1.1)}]}
}
set cell_right [expr {$edge + 0.4}]

# Draw the rails, vss over the nfets and vdd over the pfets in their well
lset runs 0 1 $tap_left
foreach run $runs {
    lassign $run type left right
    if {$type eq "n"} {
        rect metal1 $left [expr {$rail_y - 0.18}] $right [expr {$rail_y + 0.18}]
    } else {
        rect metal1 $left [expr {$rail_y - 0.18}] $right [expr {$rail_y + 0.18}]
        rect nwell [expr {$left - 0.1}] $p_bottom [expr {$right + 0.1}] [expr {$rail_y + 0.3}]
    }
}

# Join the tap and both vss rails at the ends of the cell
rect metal1 $row_end 1.0 $cell_right 1.4
foreach u [list [expr {$tap_left + 0.3}] [expr {$cell_right - 0.3}]] {
    via1 $u 1.2
    via1 $u $rail_y
    stub $u $rail_y 1.2
}
rect metal1 [expr {$edge - 0.5}] [expr {$rail_y - 0.18}] $cell_right [expr {$rail_y + 0.18}]

# Refuse stubs of two nets that would touch
foreach a $stubs {
    foreach b $stubs {
        lassign $a net_a left_a low_a right_a high_a
        lassign $b net_b left_b low_b right_b high_b
        if {$net_a ne $net_b && $left_a < $right_b + 0.14 && $left_b < $right_a + 0.14
                && $low_a < $high_b + 0.14 && $low_b < $high_a + 0.14} {
            lappend faults "stubs of $net_a and $net_b meet at $left_a, $low_a"
        }
    }
}

# Draw each row's track, and refuse two nets that overlap on one row
set spans {}
dict for {net list} $points {
    set low [expr {[tcl::mathfunc::min {*}$list] - 0.13}]
    set high [expr {[tcl::mathfunc::max {*}$list] + 0.13}]
    set row [dict get $rows $net]
    foreach span $spans {
        lassign $span other other_row other_low other_high
        if {$row == $other_row && $low < $other_high + 0.14 && $other_low < $high + 0.14} {
            lappend faults "$net and $other overlap on row $row"
        }
    }
    lappend spans [list $net $row $low $high]
    rect metal1 $low [expr {[row_y $net] - 0.16}] $high [expr {[row_y $net] + 0.16}]
}

set vbn_span [lindex $spans [lsearch -index 0 $spans vbn]]

# Put the metal1 jumper from vbn to ibias past the left end of the vbn row
set jumper_y [row_y vbn]
set jumper_right -1.4
rect metal1 $jumper_right [expr {$jumper_y - 0.16}] [lindex $vbn_span 2] [expr {$jumper_y + 0.16}]
rect metal1 [expr {$jumper_right - 0.5}] [expr {$jumper_y - 0.5}] $jumper_right [expr {$jumper_y + 0.5}]
rect rmetal1 [expr {$jumper_right - 1.5}] [expr {$jumper_y - 0.5}] [expr {$jumper_right - 0.5}] [expr {$jumper_y + 0.5}]
rect metal1 [expr {$jumper_right - 2.0}] [expr {$jumper_y - 0.5}] [expr {$jumper_right - 1.5}] [expr {$jumper_y + 0.5}]
label_at ibias metal1 [expr {$jumper_right - 1.75}] $jumper_y 1

# Label the other ports on their tracks
foreach net {vdd bias_en trim0 trim1 trim2 vbn vcn} {
    set span [lindex $spans [lsearch -index 0 $spans $net]]
    label_at $net metal1 [expr {[lindex $span 2] + 0.3}] [row_y $net] 1
}

# Stop without the closing line if the drawing has a fault
if {[llength $faults]} {
    foreach fault [lsort -unique $faults] {puts "pg_bias fault: $fault"}
    quit -noprompt
}

# Write the layout and its device cells
select top cell
save pg_bias
writeall force
gds write pg_bias.gds
puts "pg_bias: [expr {[box width] * 0.005}] x [expr {[box height] * 0.005}] um"
quit -noprompt
