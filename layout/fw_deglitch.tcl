# frost-warden deglitch timer layout

# device sizes in um, as width and length, and the capacitor as width and length
set size(m0s) {24 4}
set size(m0) {23.75 4.75}
set size(dummy_m0s) {24 0.5}
set size(dummy_m0) {23.75 0.5}
set size(mvn) {1 0.5}
set size(mvp) {1 2}
set size(mhn) {1 0.5}
set size(mhp) {1 2}
set size(mu1) {1 1}
set size(muc) {0.42 1}
set size(mu2) {2 0.5}
set size(mnd) {2 2}
set size(mns) {2 2}
set size(msh) {1 0.5}
set size(msu) {1 0.5}
set size(msm) {2 3}
set size(mp1) {0.42 2}
set size(mpc) {0.42 1}
set size(mp2) {0.42 4}
set size(mt1) {4 1}
set size(mt2) {4 1}
set size(mtf) {1 1}
set size(mf) {1 0.5}
set size(mon) {1 0.5}
set size(mop) {1 0.5}
set size(cdg) {13.1 13.1}

# copy array, as the stack of each column, each stack common-centroid over the twelve columns
set columns {up dn ld ld dn up up dn ld ld dn up}

# stacks, as first source and last drain, the inner nodes being the stack name and a count
set stack_ends {
    up {up_top dg}
    dn {vdd mirror}
    ld {vdd trigger}
}

# small devices left to right, as name, kind, left column, right column and gate
set small {
    {mu2 pfet up_top up_feed uv_n}
    {mu1 pfet up_feed vdd uv_n}
    {muc nfet up_feed vss uv_n}
    {mvn nfet vss uv_n uv}
    {mvp pfet uv_n vdd uv}
    {mhp pfet vdd hold_n hold}
    {mhn nfet hold_n vss hold}
    {mpc nfet vss preset_mid hold_n}
    {mp1 pfet vdd preset_mid hold_n}
    {mp2 pfet preset_mid dg hold_n}
    {msu nfet dg sink_mid uv_n}
    {msh nfet sink_mid sink_drain hold_n}
    {msm nfet vss vss sink_mid}
    {mns nfet sink_drain vss mirror}
    {mnd nfet vss mirror mirror}
    {mt1 nfet vss trigger_mid dg}
    {mt2 nfet trigger_mid trigger dg}
    {mtf nfet trigger_mid vdd trigger}
    {mf nfet trigger vss hold}
    {mop pfet vdd uvd trigger}
    {mon nfet uvd vss trigger}
}

# tracks of the channel between the copy rows, top first, the links within a column alternating between the first two
set middle_tracks {even odd up dn ld}

# tracks of the channel above the small devices, bottom first, each a list of nets that do not overlap
set lower_tracks {
    {up_top up_feed uv hold uvd}
    {uv_n sink_drain mirror}
    {hold_n trigger_mid}
    {preset_mid dg}
    {sink_mid trigger}
}

# grid in internal units of 5 nm
set ring_gap 100
set well_gap 250
set well_spacing 254
set track_pitch 150
set track_width 70
set vertical_width 40
set spine_width 60
set spine_x(vb) -250
set spine_x(up_top) -450
set spine_x(vdd) -650
set vdd_bar_y -150

load fw_deglitch -force
snap internal
drc off

# box and via painting shared by the layout scripts
source layout/shapes.tcl

# offsets of a generated device from its centre: columns, rings, gate contact and strip ends
# The ring centreline is where the generator puts the cell's fixed box, so the cursor names its lower left corner.
proc offsets {kind w l} {
    set wi [expr {round($w * 200)}]
    set li [expr {round($l * 200)}]
    set pfet [string equal $kind pfet]
    return [dict create wi $wi li $li column [expr {$li / 2 + 29}] ring_x [expr {$li / 2 + 143}] \
        ring_y [expr {$wi / 2 + ($pfet ? 166 : 157)}] gate_y [expr {$wi / 2 + ($pfet ? 64 : 55)}]]
}

# place a device with the lower left corner of its ring centreline at x y, and note its centre and offsets
proc place {name kind dims x y} {
    global device
    lassign $dims w l
    set geometry [offsets $kind $w $l]
    box $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__${kind}_01v8_lvt $name w $w l $l nf 1 guard 1
    lassign [box values] llx lly urx ury
    set device($name) [dict merge $geometry [dict create kind $kind cx [expr {($llx + $urx) / 2}] cy [expr {($lly + $ury) / 2}]]]
    return $device($name)
}

# one offset or position of a placed device
proc get {name key} {
    global device
    return [dict get $device($name) $key]
}

# x of a device column, left or right
proc column_x {name side} {
    return [expr {[get $name cx] + ($side eq "left" ? -1 : 1) * [get $name column]}]
}

# x of a ring side, left or right
proc ring_side_x {name side} {
    return [expr {[get $name cx] + ($side eq "left" ? -1 : 1) * [get $name ring_x]}]
}

# contact a ring side at y on locali, with a metal1 pad reaching towards x, as tall as a via1 pad
proc ring_contact {ring_x y x} {
    paint_box viali [expr {$ring_x - 17}] [expr {$y - 17}] [expr {$ring_x + 17}] [expr {$y + 17}]
    paint_box metal1 [expr {min($ring_x - 23, $x - 23)}] [expr {$y - 32}] [expr {max($ring_x + 23, $x + 23)}] [expr {$y + 32}]
}

# strap a column at mid height to the ring side beside it
proc strap {name side} {
    ring_contact [ring_side_x $name $side] [get $name cy] [column_x $name $side]
}

# tie every terminal of a dummy to its ring, the gate through its contact on the given side
proc tie_dummy {name contact} {
    set cx [get $name cx]
    set cy [get $name cy]
    strap $name left
    strap $name right
    set sign [expr {$contact eq "top" ? 1 : -1}]
    set gate [expr {$cy + $sign * [get $name gate_y]}]
    set ring [expr {$cy + $sign * [get $name ring_y]}]
    paint_box metal1 [expr {$cx - 23}] $gate [expr {$cx + 23}] $ring
    ring_contact $cx $ring $cx
}

set pins {}

# note a pin as channel, net, x, y of its via1 and the direction that it leaves in
proc pin {channel net x y direction} {
    global pins
    lappend pins [list $channel $net $x $y $direction]
}

# small row, facing up, from its ring bottoms at zero
set x 0
set previous {}
foreach item $small {
    lassign $item name kind left right gate
    if {$previous ne {}} {
        incr x [expr {$previous eq $kind ? $ring_gap : $well_gap}]
    }
    place $name $kind $size($name) $x 0
    set x [expr {$x + 2 * [get $name ring_x]}]
    set previous $kind
}
set small_top 0
foreach item $small {
    set small_top [expr {max($small_top, 2 * [get [lindex $item 0] ring_y])}]
}

# lower channel above the small row, then the copy rows above it
# The rows lie apart by the n-well spacing or by what the middle channel's tracks need, whichever is more.
set copy [offsets pfet {*}$size(m0)]
set supply [offsets pfet {*}$size(m0s)]
set dummy [offsets pfet {*}$size(dummy_m0)]
set dummy_supply [offsets pfet {*}$size(dummy_m0s)]
set lower_y [expr {$small_top + 150}]
set lower_top [expr {$lower_y + ([llength $lower_tracks] - 1) * $track_pitch}]
set bottom_y [expr {$lower_top + [dict get $copy ring_y] + 53 + 100}]
set row_gap [expr {max([dict get $supply ring_y] + [dict get $copy ring_y] + 106 + $well_spacing, \
    [dict get $supply wi] / 2 + 50 + ([llength $middle_tracks] - 1) * $track_pitch + [dict get $copy wi] / 2 + 48)}]
set top_y [expr {$bottom_y + $row_gap}]
set index 0
foreach nets $lower_tracks {
    foreach net $nets {set track_y(lower,$net) [expr {$lower_y + $index * $track_pitch}]}
    incr index
}
puts "fw_deglitch small row placed, copy rows centred at $bottom_y and $top_y"

# copy rows, the M0 copies abutting on one vref well and the M0s copies above them on one vdd well
# Each upper copy is shifted right by half a column less its column offset, so that its drain pin lies
# midway between the lower drain pin and the next lower source pin.
set column_pitch [expr {2 * [dict get $copy ring_x]}]
set supply_shift [expr {$column_pitch / 2 - [dict get $supply column]}]
set supply_gap [expr {$column_pitch - 2 * [dict get $supply ring_x]}]
if {$supply_gap < $ring_gap} {error "the M0s copies are wider than the M0 copies"}
set first_x [expr {2 * [dict get $dummy ring_x] + [dict get $copy ring_x]}]
set copy_y [expr {$bottom_y - [dict get $copy ring_y]}]
set supply_y [expr {$top_y - [dict get $supply ring_y]}]
set copy_names {}
set index 0
foreach stack $columns {
    incr count($stack)
    set k $count($stack)
    set cx [expr {$first_x + $index * $column_pitch}]
    place m${stack}${k}s pfet $size(m0s) [expr {$cx + $supply_shift - [dict get $supply ring_x]}] $supply_y
    place m${stack}${k} pfet $size(m0) [expr {$cx - [dict get $copy ring_x]}] $copy_y
    lappend copy_names [list $stack $k]
    incr index
}
set last_x [expr {$first_x + ($index - 1) * $column_pitch}]

# dummies at both ends of both rows, each of its row's width so that its ring abuts or lines up
place dummy_copy_left pfet $size(dummy_m0) 0 [expr {$bottom_y - [dict get $dummy ring_y]}]
place dummy_copy_right pfet $size(dummy_m0) [expr {$last_x + [dict get $copy ring_x]}] [expr {$bottom_y - [dict get $dummy ring_y]}]
set supply_left [expr {$first_x + $supply_shift - [dict get $supply ring_x]}]
set supply_right [expr {$last_x + $supply_shift + [dict get $supply ring_x]}]
place dummy_supply_left pfet $size(dummy_m0s) [expr {$supply_left - $supply_gap - 2 * [dict get $dummy_supply ring_x]}] [expr {$top_y - [dict get $dummy_supply ring_y]}]
place dummy_supply_right pfet $size(dummy_m0s) [expr {$supply_right + $supply_gap}] [expr {$top_y - [dict get $dummy_supply ring_y]}]
tie_dummy dummy_copy_left top
tie_dummy dummy_copy_right top
tie_dummy dummy_supply_left bottom
tie_dummy dummy_supply_right bottom

# one n-well over each row
set row_left [expr {[ring_side_x dummy_supply_left left] - 53}]
set row_right [expr {[ring_side_x dummy_supply_right right] + 53}]
paint_box nwell $row_left [expr {$top_y - [dict get $supply ring_y] - 53}] $row_right [expr {$top_y + [dict get $supply ring_y] + 53}]
paint_box nwell [expr {[ring_side_x dummy_copy_left left] - 53}] [expr {$bottom_y - [dict get $copy ring_y] - 53}] [expr {[ring_side_x dummy_copy_right right] + 53}] [expr {$bottom_y + [dict get $copy ring_y] + 53}]

# middle channel tracks
set index 0
foreach name $middle_tracks {
    set middle_y($name) [expr {$top_y - [dict get $supply wi] / 2 - 50 - $index * $track_pitch}]
    incr index
}

# wire each stack down and up through the middle channel, its last drain down into the lower channel
# The first source of a stack on vdd is strapped to its ring, any other goes out along the stack's own track.
set supply_pin_y [expr {$top_y - [dict get $supply wi] / 2 + 32}]
set copy_pin_y [expr {$bottom_y + [dict get $copy wi] / 2 - 32}]
set copy_end_y [expr {$bottom_y - [dict get $copy wi] / 2 + 32}]
foreach {stack ends} $stack_ends {
    set first [lindex $ends 0]
    if {$first ne "vdd"} {set track_y(middle,$first) $middle_y($stack)}
}
set index 0
foreach item $copy_names {
    lassign $item stack k
    set link [expr {$index % 2 ? "odd" : "even"}]
    incr index
    lassign [dict get $stack_ends $stack] first last
    set source [expr {$k == 1 ? $first : "$stack[expr {2 * $k - 2}]"}]
    set inner $stack[expr {2 * $k - 1}]
    set drain [expr {$k == $count($stack) ? $last : "$stack[expr {2 * $k}]"}]
    set upper m${stack}${k}s
    set lower m${stack}${k}
    if {$source eq "vdd"} {
        strap $upper left
    } else {
        pin middle $source [column_x $upper left] $supply_pin_y down
    }
    set track_y(middle,$inner) $middle_y($link)
    pin middle $inner [column_x $upper right] $supply_pin_y down
    pin middle $inner [column_x $lower left] $copy_pin_y up
    if {$drain eq $last} {
        pin lower $drain [column_x $lower right] $copy_end_y down
    } else {
        set track_y(middle,$drain) $middle_y($stack)
        pin middle $drain [column_x $lower right] $copy_pin_y up
    }
}

# small devices' pins: signal columns and gates up into the lower channel, vss columns to the ring,
# vdd columns down on metal2 to the vdd bar below the row
set drops {}
foreach item $small {
    lassign $item name kind left right gate
    set cy [get $name cy]
    set wi [get $name wi]
    foreach side {left right} net [list $left $right] {
        set x [column_x $name $side]
        if {$net eq "vss"} {
            strap $name $side
        } elseif {$net eq "vdd" && $kind eq "pfet"} {
            strap $name $side
            set x [expr {($x + [ring_side_x $name $side]) / 2}]
            via1_at $x $cy
            lappend drops [list $x $cy]
        } elseif {$net eq "vdd"} {
            set y [expr {$cy - $wi / 2 + 40}]
            via1_at $x $y
            lappend drops [list $x $y]
        } else {
            pin lower $net $x [expr {$cy + $wi / 2 - 40}] up
        }
    }
    pin lower $gate [get $name cx] [expr {$cy + [get $name gate_y]}] up
    if {$kind eq "nfet"} {
        ring_contact [get $name cx] 0 [get $name cx]
    }
}

# one n-well over each run of neighbouring PMOS, so that every run has a ring strapped to vdd
set run {}
foreach item [concat $small {{end nfet}}] {
    lassign $item name kind
    if {$kind eq "pfet"} {
        lappend run $name
        continue
    }
    if {[llength $run]} {
        set top 0
        foreach member $run {set top [expr {max($top, 2 * [get $member ring_y])}]}
        paint_box nwell [expr {[ring_side_x [lindex $run 0] left] - 53}] -53 [expr {[ring_side_x [lindex $run end] right] + 53}] [expr {$top + 53}]
    }
    set run {}
}

# vss bar on the rings' lower sides, vdd bar on metal2 below it
set first_nfet {}
foreach item $small {
    lassign $item name kind
    if {$kind eq "nfet"} {
        if {$first_nfet eq {}} {set first_nfet $name}
        set last_nfet $name
    }
}
set vss_left [expr {[ring_side_x $first_nfet left] - 23}]
set vss_right [expr {[ring_side_x $last_nfet right] + 23}]
paint_box metal1 $vss_left -23 $vss_right 23
set drop_right $spine_x(vdd)
foreach drop $drops {
    lassign $drop x y
    paint_box metal2 [expr {$x - $vertical_width / 2}] [expr {$vdd_bar_y - 30}] [expr {$x + $vertical_width / 2}] $y
    set drop_right [expr {max($drop_right, $x)}]
}
paint_box metal2 [expr {$spine_x(vdd) - $spine_width / 2}] [expr {$vdd_bar_y - 30}] [expr {$drop_right + $vertical_width / 2}] [expr {$vdd_bar_y + 30}]

# gate bars of the copy rows on the gate contacts away from the middle channel, out over the dummies on metal2,
# and the vdd bar on the upper rings
set supply_gate_y [expr {$top_y + [dict get $supply gate_y]}]
set copy_gate_y [expr {$bottom_y - [dict get $copy gate_y]}]
set supply_ring_y [expr {$top_y + [dict get $supply ring_y]}]
set first_supply m[join [lindex $copy_names 0] {}]s
set first_copy m[join [lindex $copy_names 0] {}]
set last_supply m[join [lindex $copy_names end] {}]s
set last_copy m[join [lindex $copy_names end] {}]
foreach first [list $first_supply $first_copy] last [list $last_supply $last_copy] y [list $supply_gate_y $copy_gate_y] {
    paint_box metal1 [expr {[get $first cx] - [get $first li] / 2 + 4}] [expr {$y - 23}] [expr {[get $last cx] + [get $last li] / 2 - 4}] [expr {$y + 23}]
    via1_at [get $first cx] $y
    paint_box metal2 $spine_x(vb) [expr {$y - 30}] [get $first cx] [expr {$y + 30}]
    via1_at $spine_x(vb) $y
}
paint_box metal1 [expr {$spine_x(vdd) - 26}] [expr {$supply_ring_y - 23}] [expr {[ring_side_x dummy_supply_right right] + 23}] [expr {$supply_ring_y + 23}]
foreach name [concat dummy_supply_left dummy_supply_right [lmap item $copy_names {string cat m [join $item {}] s}]] {
    paint_box viali [expr {[get $name cx] - 17}] [expr {$supply_ring_y - 17}] [expr {[get $name cx] + 17}] [expr {$supply_ring_y + 17}]
}

# integrating capacitor over the upper row, its right edge 0.2 um short of the gap after the last upper copy
# The generator gives the bottom plate a metal4 strip along its right edge, which takes it down to vss.
set cap_x [expr {$supply_right + $supply_gap / 2 - 40}]
set cap_y [expr {$top_y - 1000}]
box 0 $cap_y 0 $cap_y
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cdg w [lindex $size(cdg) 0] l [lindex $size(cdg) 1]
lassign [box values] llx lly urx ury
select cell cdg
move e [expr {$cap_x - $urx}]
lassign [list [expr {$llx + $cap_x - $urx}] $cap_x] llx urx

# bottom plate down on metal4 past the small row's right end, then via by via onto the vss bar
set bx [expr {$urx - 52}]
set small_right [ring_side_x [lindex $small end 0] right]
if {$bx < $small_right + 300} {error "the bottom-plate drop meets the small row"}
paint_box metal4 [expr {$bx - 48}] 450 [expr {$bx + 48}] [expr {$lly + 100}]
paint_box via3 [expr {$bx - 32}] [expr {500 - 32}] [expr {$bx + 32}] [expr {500 + 32}]
paint_box metal3 [expr {$bx - 50}] 262 [expr {$bx + 50}] 550
via2_at $bx 300
paint_box metal2 [expr {$bx - $vertical_width / 2}] 0 [expr {$bx + $vertical_width / 2}] 300
via1_at $bx 0
paint_box metal1 $vss_right -23 $bx 23

# top plate down on metal4 to the dg track of the lower channel
set tx [expr {$llx + 136}]
set dg_y $track_y(lower,dg)
paint_box metal4 [expr {$tx - 50}] [expr {$lly + 100}] [expr {$tx + 50}] [expr {$dg_y - 50}]
paint_box metal3 [expr {$tx - 50}] [expr {$dg_y - 50}] [expr {$tx + 50}] [expr {$dg_y + 50}]
paint_box via3 [expr {$tx - 32}] [expr {$dg_y - 32}] [expr {$tx + 32}] [expr {$dg_y + 32}]
lappend reach(lower,dg) $tx

# spines left of the rows: up_top between the channels, vb between the gate bars, vdd from its bar to the upper rings
foreach channel {middle lower} {
    via2_at $spine_x(up_top) $track_y($channel,up_top)
    lappend reach($channel,up_top) $spine_x(up_top)
}
set half [expr {$spine_width / 2}]
paint_box metal2 [expr {$spine_x(up_top) - $half}] $track_y(lower,up_top) [expr {$spine_x(up_top) + $half}] $track_y(middle,up_top)
paint_box metal2 [expr {$spine_x(vb) - $half}] $copy_gate_y [expr {$spine_x(vb) + $half}] $supply_gate_y
via1_at $spine_x(vdd) $supply_ring_y
paint_box metal2 [expr {$spine_x(vdd) - $half}] [expr {$vdd_bar_y - 30}] [expr {$spine_x(vdd) + $half}] $supply_ring_y

# check that no two pins of different nets run up or down beside each other within a via pad and a spacing (76 units)
foreach a $pins {
    lassign $a channel net x y direction
    if {![info exists track_y($channel,$net)]} {error "$net has no track in the $channel channel"}
    set track $track_y($channel,$net)
    if {($direction eq "up") != ($track > $y)} {error "the $net pin at $x $y points away from its track"}
    foreach b $pins {
        lassign $b other_channel other other_x other_y
        if {$other_channel ne $channel || $other eq $net || abs($other_x - $x) >= 76} continue
        set other_track $track_y($channel,$other)
        if {max($y, $track) > min($other_y, $other_track) && max($other_y, $other_track) > min($y, $track)} {
            error "the $net pin at $x meets the $other pin at $other_x in the $channel channel"
        }
    }
}

# run every pin on metal2 to its track
# Where the via1 and via2 pads come closer than a spacing, the run between them is as wide as the pads,
# so that no notch is left.
foreach item $pins {
    lassign $item channel net x y direction
    set track $track_y($channel,$net)
    via1_at $x $y
    set half [expr {abs($track - $y) < 98 ? 28 : $vertical_width / 2}]
    paint_box metal2 [expr {$x - $half}] [expr {min($y, $track)}] [expr {$x + $half}] [expr {max($y, $track)}]
    via2_at $x $track
    lappend reach($channel,$net) $x
}

# lay each net along its track on metal3, and check that nets sharing a track stay apart
set half [expr {$track_width / 2}]
foreach key [lsort [array names reach]] {
    lassign [split $key ,] channel net
    set xs [lsort -integer $reach($key)]
    set left [expr {[lindex $xs 0] - 40}]
    set right [expr {[lindex $xs end] + 40}]
    set y $track_y($channel,$net)
    foreach {other span} [array get segment] {
        lassign $span other_y other_left other_right
        if {$other_y == $y && $left < $other_right + 60 && $other_left < $right + 60} {
            error "$net and [lindex [split $other ,] 1] overlap on one track of the $channel channel"
        }
    }
    set segment($key) [list $y $left $right]
    paint_box metal3 $left [expr {$y - $half}] $right [expr {$y + $half}]
}

# label the ports in the order of the subcircuit, and dg, whose extracted net keeps the name
proc port_label {net layer x y index} {
    box [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
    label $net c $layer
    if {$index > 0} {port make $index}
}
port_label vdd metal2 $spine_x(vdd) [expr {$vdd_bar_y + 400}] 1
port_label vss metal1 [expr {$vss_left + 40}] 0 2
port_label vref metal1 [ring_side_x dummy_copy_right right] [get dummy_copy_right cy] 3
port_label vb metal2 $spine_x(vb) [expr {($supply_gate_y + $copy_gate_y) / 2}] 4
set index 5
foreach net {hold uv uvd dg} {
    lassign $segment(lower,$net) y left right
    port_label $net metal3 [expr {$left + 40}] $y [expr {$net eq "dg" ? 0 : $index}]
    incr index
}

# report the size, and write the cell, its devices and the GDS under build
report_size fw_deglitch
file mkdir build
cd build
writeall force
gds write fw_deglitch.gds
quit -noprompt
