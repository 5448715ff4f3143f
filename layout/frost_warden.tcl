# frost-warden macro top cell

# placement and wiring grid in internal units of 5 nm
set channel_pitch 200
set upper_pitch 180
set wire_width 100
set edge_gap 200

# nets joined between the cells, bottom track first, and the ports in the schematic's order
set joins {vss tap ref vref uv}
set ports {vstor vdd vss vref ibias uv uvd}

# nets joined between the core and the deglitch timer above it, bottom track first, with the timer's
# name of each, and the timer's shift right so that its leftmost landing stays inside the core's left edge
set deglitch_joins {vdd vss uv hold vref ibias uvd}
array set deglitch_label {vdd vdd vss vss uv uv hold hold vref vref ibias vb uvd uvd}
set deglitch_shift 800

# box painting shared by the layout scripts
source layout/shapes.tcl

# read the port labels of a drawn cell, as net, layer and centre
proc port_labels {cell} {
    set found {}
    set handle [open $cell.mag]
    set lines [split [read $handle] "\n"]
    close $handle
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        switch [lindex $fields 0] {
            rlabel {lassign [lrange $fields 2 5] x0 y0 x1 y1}
            flabel {lassign [lrange $fields 3 6] x0 y0 x1 y1}
            default continue
        }
        lappend found [list [lindex $fields end] [lindex $fields 1] [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]]
    }
    return $found
}

# find one port of a placed cell, as layer, x and y in the top cell
proc port_of {cell net dx dy} {
    foreach item [port_labels $cell] {
        lassign $item name layer x y
        if {$name eq $net} {return [list $layer [expr {$x + $dx}] [expr {$y + $dy}]]}
    }
    error "$cell has no label $net"
}

# pads of each via, as cut, lower metal and upper metal half sizes
set via_pads {
    via1 {metal1 metal2 26 26 32 26 32}
    via2 {metal2 metal3 28 28 38 38 38}
    via3 {metal3 metal4 32 50 50 50 50}
}

# half width of a bridge between two vias, as wide as the largest pad on its layer, so that no notch is left
set bridge {metal1 32 metal2 38 metal3 50 metal4 50}

# paint one via with its pads at x y
proc via_at {via x y} {
    global via_pads
    lassign [dict get $via_pads $via] lower upper cut lower_x lower_y upper_x upper_y
    paint_box $lower [expr {$x - $lower_x}] [expr {$y - $lower_y}] [expr {$x + $lower_x}] [expr {$y + $lower_y}]
    paint_box $upper [expr {$x - $upper_x}] [expr {$y - $upper_y}] [expr {$x + $upper_x}] [expr {$y + $upper_y}]
    paint_box $via [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
}

# step up from a label's layer to metal4, one via at each step from a landing beside the label
# Magic lets a via painted over another via or a contact in the plane that they share replace it,
# in its own cell and across the hierarchy, so no via lands on the label or on the via below it.
proc up_to_metal4 {layer x y {step_x -100} {step_y 0}} {
    global bridge
    set layers {metal1 metal2 metal3 metal4}
    set level [lsearch $layers $layer]
    if {$level < 0} {error "label on $layer, not on metal1 to metal4"}
    set landing_x [expr {$x - 100}]
    set half [dict get $bridge $layer]
    paint_box $layer [expr {min($x, $landing_x) - $half}] [expr {$y - $half}] [expr {max($x, $landing_x) + $half}] [expr {$y + $half}]
    set x $landing_x
    foreach via [lrange {via1 via2 via3} $level end] metal [lrange {metal2 metal3 metal4} $level end] {
        via_at $via $x $y
        if {$metal eq "metal4"} break
        set next_x [expr {$x + $step_x}]
        set next_y [expr {$y + $step_y}]
        set half [dict get $bridge $metal]
        paint_box $metal [expr {min($x, $next_x) - $half}] [expr {min($y, $next_y) - $half}] [expr {max($x, $next_x) + $half}] [expr {max($y, $next_y) + $half}]
        set x $next_x
        set y $next_y
    }
    return [list $x $y]
}

# stop where a wire climbing from the cell below to its track passes within a wire and a spacing of a wire
# coming down from the cell above to its track, which can only happen where the climbing net's track is higher
proc check_channel {name nets below_var above_var track_var} {
    global wire_width
    upvar $below_var below $above_var above $track_var track
    foreach low $nets {
        foreach high $nets {
            if {$low eq $high || $track($low) <= $track($high)} continue
            if {abs([lindex $below($low) 0] - [lindex $above($high) 0]) < $wire_width + 80} {
                error "the $low wire from below meets the $high wire from above in the $name"
            }
        }
    }
}

# start from an empty top cell, since load keeps what an earlier run saved
cd build
file delete -force frost_warden.mag
load frost_warden -force
snap internal
drc off

# place the divider's origin at the origin and the core above it, past a channel of one track a joined net
# Both cells go in by their origins, which is where their labels are read from.
box 0 0 0 0
getcell fw_divider child 0 0 parent 0 0
identify xdiv
lassign [box values] divider_llx divider_lly divider_urx divider_ury
set channel_bottom [expr {$divider_ury + $edge_gap}]
set core_y [expr {$channel_bottom + ([llength $joins] + 1) * $channel_pitch}]
box 0 $core_y 0 $core_y
getcell fw_core child 0 0 parent 0 $core_y
identify xcore
lassign [box values] core_llx core_lly core_urx core_ury

# bring each label of both cells up to metal4
foreach net [concat $joins vdd ibias] {
    lassign [port_of fw_core $net 0 $core_y] layer x y
    set core_pin($net) [up_to_metal4 $layer $x $y]
}
foreach net [concat $joins vstor] {
    lassign [port_of fw_divider $net 0 0] layer x y
    if {$net eq "vss"} {
        # climb along the ring, which is the divider's left edge
        set divider_pin($net) [up_to_metal4 $layer $x $y 0 100]
    } else {
        set divider_pin($net) [up_to_metal4 $layer $x $y]
    }
}

# move uv's drop beside vref's, so that the right-hand stubs stay clear of it
lassign $core_pin(vref) vref_x vref_y
lassign $core_pin(uv) uv_x uv_y
set uv_drop [expr {$vref_x + 500}]
paint_box metal4 $uv_drop [expr {$uv_y - $wire_width / 2}] $uv_x [expr {$uv_y + $wire_width / 2}]
set core_pin(uv) [list $uv_drop $uv_y]

# check that no drop from the core meets a rise from the divider inside the channel
set half [expr {$wire_width / 2}]
set index 0
foreach net $joins {
    set track($net) [expr {$channel_bottom + ($index + 1) * $channel_pitch}]
    incr index
}
check_channel "lower channel" $joins divider_pin core_pin track

# join each net over a metal4 drop, a metal3 track in the channel and a metal4 rise
foreach net $joins {
    lassign $core_pin($net) cx cy
    lassign $divider_pin($net) dx dy
    set y $track($net)
    paint_box metal4 [expr {$cx - $half}] $y [expr {$cx + $half}] $cy
    paint_box metal4 [expr {$dx - $half}] $dy [expr {$dx + $half}] $y
    via_at via3 $cx $y
    via_at via3 $dx $y
    paint_box metal3 [expr {min($cx, $dx) - $half}] [expr {$y - $half}] [expr {max($cx, $dx) + $half}] [expr {$y + $half}]
}

# place the deglitch timer above the core, past a channel of one track a joined net at a pitch of 0.9 um
set deglitch_bottom [expr {$core_ury + $edge_gap + ([llength $deglitch_joins] + 1) * $upper_pitch}]
box $deglitch_shift 0 $deglitch_shift 0
getcell fw_deglitch child 0 0 parent $deglitch_shift 0
lassign [box values] trial_llx trial_lly trial_urx trial_ury
delete
set deglitch_y [expr {$deglitch_bottom - $trial_lly}]
box $deglitch_shift $deglitch_y $deglitch_shift $deglitch_y
getcell fw_deglitch child 0 0 parent $deglitch_shift $deglitch_y
identify xdg
lassign [box values] deglitch_llx deglitch_lly deglitch_urx deglitch_ury

# rise from the core: each hold-channel track at its tap point, and vref from its port run
set handle [open fw_core_taps.txt]
foreach line [split [string trim [read $handle]] "\n"] {
    lassign $line net x y
    set rise($net) [list $x [expr {$y + $core_y}]]
}
close $handle
# vref rises from its port run one pitch right of the last tap, clear of the core's capacitors
set core_vref_rise 0
foreach net [array names rise] {
    set core_vref_rise [expr {max($core_vref_rise, [lindex $rise($net) 0] + $upper_pitch)}]
}
set rise(vref) [list $core_vref_rise [lindex $core_pin(vref) 1]]

# drop from the timer: each label brought up to metal4, vref stepping right, clear of the timer's vss strip
foreach net $deglitch_joins {
    lassign [port_of fw_deglitch $deglitch_label($net) $deglitch_shift $deglitch_y] layer x y
    if {$net eq "ibias"} {
        # The up_top bar crosses vb's spine at its label, so climb the spine higher, 50 um above the cell's origin,
        # where no metal3 crosses it.
        set climb [expr {$deglitch_y + 10000}]
        via_at via2 $x $climb
        paint_box metal3 [expr {$x - 50}] [expr {$climb - 50}] [expr {$x + 50}] [expr {$climb + 250}]
        via_at via3 $x [expr {$climb + 200}]
        set drop($net) [list $x [expr {$climb + 200}]]
    } elseif {$net eq "vref"} {
        set drop($net) [up_to_metal4 $layer $x $y 100]
    } else {
        set drop($net) [up_to_metal4 $layer $x $y]
    }
}

# check that no rise meets a drop of another net inside the channel
set index 0
foreach net $deglitch_joins {
    set upper_track($net) [expr {$core_ury + $edge_gap + ($index + 1) * $upper_pitch}]
    incr index
}
check_channel "upper channel" $deglitch_joins rise drop upper_track

# join each net over a metal4 rise, a metal3 track and a metal4 drop; uvd goes on to the right edge later
# The core's uvd is its hold pull-up, which forces the timer's output high during the hold.
foreach net $deglitch_joins {
    lassign $drop($net) dx dy
    set y $upper_track($net)
    paint_box metal4 [expr {$dx - $half}] $y [expr {$dx + $half}] $dy
    via_at via3 $dx $y
    lassign $rise($net) rx ry
    if {$net ne "vref"} {via_at via3 $rx $ry}
    paint_box metal4 [expr {$rx - $half}] $ry [expr {$rx + $half}] $y
    via_at via3 $rx $y
    paint_box metal3 [expr {min($rx, $dx) - $half}] [expr {$y - $half}] [expr {max($rx, $dx) + $half}] [expr {$y + $half}]
}

# read the edges once every join is drawn
select top cell
lassign [box values] left bottom right top

# run each port to the cell edge on metal4, vref and vstor to the left and the rest to the right
foreach net $ports {
    if {$net eq "uvd"} {
        lassign $drop(uvd) x
        set y $upper_track(uvd)
        paint_box metal3 [expr {$x - $half}] [expr {$y - $half}] [expr {$right - $half}] [expr {$y + $half}]
        via_at via3 [expr {$right - $half}] $y
        set edge($net) [list [expr {$right - $wire_width}] $y]
        continue
    }
    if {$net eq "vstor"} {
        lassign $divider_pin($net) x y
    } else {
        lassign $core_pin($net) x y
    }
    if {$net eq "vref" || $net eq "vstor"} {
        set x0 $left
        set x1 [expr {$x + $half}]
        set pin_x0 $left
    } else {
        set x0 [expr {$x - $half}]
        set x1 $right
        set pin_x0 [expr {$right - $wire_width}]
    }
    paint_box metal4 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
    set edge($net) [list $pin_x0 $y]
}

# label the ports at the edge
set index 1
foreach net $ports {
    lassign $edge($net) x y
    box $x [expr {$y - $half}] [expr {$x + $wire_width}] [expr {$y + $half}]
    label $net c metal4
    port make $index
    incr index
}

# report the box and the area
report_size frost_warden

# write the cell, its GDS and its abstract under build
save frost_warden
gds write frost_warden.gds
lef write -hide
quit -noprompt
