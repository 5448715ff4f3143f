# frost-warden comparator core layout

# device sizes in um, width then length
set size(m0s) {12 4}
set size(m0) {15 7.5}
set size(ms) {72 4}
set size(m1) {22.5 7.5}
set size(m2) {22.5 7.5}
set size(m3) {24 3}
set size(m5) {24 3}
set size(m7) {18 3}
set size(m8) {18 3}
set size(m4) {12.6 1.5}
set size(m6) {12.6 1.5}
set size(m9) {20 5}
set size(m10) {20 5}
set size(m11) {16 1}
set size(m12s) {36 4}
set size(m12) {45 7.5}
set size(m13) {1 0.5}
set size(m14) {1 2}

# placement grid in internal units of 5 nm
set well_gap 300
set track_pitch 200
set track_width 100
set channel_margin 300
set spine_pitch 200
set spine_width 80
set vertical_width 40

load fw_core -force
snap internal
drc off

# paint one layer on a box
proc paint_box {layer x0 y0 x1 y1} {
    box $x0 $y0 $x1 $y1
    paint $layer
}

# drop a via1 with pads that overlap it along y
proc via1_at {x y} {
    paint_box metal1 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
    paint_box metal2 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
    paint_box via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}

# drop a via2 with a metal2 pad that overlaps it along y
proc via2_at {x y} {
    paint_box metal2 [expr {$x - 28}] [expr {$y - 38}] [expr {$x + 28}] [expr {$y + 38}]
    paint_box via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
}

# place one device with its well corner at x and its well top at top, and note its pins
# Terminal offsets are those of the kit's generator for nf 1 with the ring contacted on the left.
proc device {row name kind dims source drain gate body x top} {
    global pins
    lassign $dims w l
    set wi [expr {round($w * 200)}]
    set li [expr {round($l * 200)}]
    if {[string match pfet* $kind]} {
        set well 219
        set frame 166
        set gate_y 64
        set ring_y 161
    } else {
        set well 210
        set frame 157
        set gate_y 55
        set ring_y 152
    }
    set cx [expr {$x + $li / 2 + 196}]
    set cy [expr {$top - $wi / 2 - $well}]
    box [expr {$cx - $li / 2 - 143}] [expr {$cy - $wi / 2 - $frame}] [expr {$cx - $li / 2 - 143}] [expr {$cy - $wi / 2 - $frame}]
    magic::gencell sky130::sky130_fd_pr__$kind $name w $w l $l nf 1 guard 1 viagl 100
    lassign [box values] llx lly urx ury
    set cx [expr {($llx + $urx) / 2}]
    set cy [expr {($lly + $ury) / 2}]
    lappend pins [list $row $source [expr {$cx - $li / 2 - 29}] [expr {$cy + $wi / 2 - 60}]]
    lappend pins [list $row $drain [expr {$cx + $li / 2 + 29}] [expr {$cy + $wi / 2 - 60}]]
    lappend pins [list $row $gate $cx [expr {$cy + $wi / 2 + $gate_y}]]
    lappend pins [list $row $body [expr {$cx - $li / 2 - 143}] [expr {$cy + $wi / 2 + $ring_y - 60}]]
    return $urx
}

# place a row of devices from x0, tops aligned, and return its top
proc row {row x0 bottom devices} {
    global well_gap
    set height 0
    foreach item $devices {
        lassign [lindex $item 2] w l
        set tall [expr {round($w * 200) + 438}]
        if {$tall > $height} {set height $tall}
    }
    set top [expr {$bottom + $height}]
    set x $x0
    foreach item $devices {
        lassign $item name kind dims source drain gate body
        set right [device $row $name $kind $dims $source $drain $gate $body $x $top]
        set x [expr {$right + $well_gap}]
    }
    return $top
}

# route one row's pins up to tracks in the channel above it, and return the channel top
proc channel {row bottom} {
    global pins tracks track_pitch channel_margin vertical_width
    set nets {}
    foreach pin $pins {
        lassign $pin where net
        if {$where eq $row && [lsearch $nets $net] < 0} {lappend nets $net}
    }
    set y [expr {$bottom + $channel_margin}]
    foreach net $nets {
        set track($net) $y
        lappend tracks [list $net $y]
        set y [expr {$y + $track_pitch}]
    }
    foreach pin $pins {
        lassign $pin where net x pin_y
        if {$where ne $row} continue
        set half [expr {$vertical_width / 2}]
        via1_at $x $pin_y
        paint_box metal2 [expr {$x - $half}] $pin_y [expr {$x + $half}] $track($net)
        via2_at $x $track($net)
        lappend ::reach($net,$track($net)) $x
    }
    return [expr {$y - $track_pitch + $channel_margin}]
}

# lay each track in metal3 out to its net's spine, and each spine in metal2 through its tracks
proc spines {x0 nets} {
    global tracks reach spine_pitch spine_width track_width
    set x $x0
    foreach net $nets {
        set spine($net) $x
        set x [expr {$x + $spine_pitch}]
    }
    set low {}
    set high {}
    foreach item $tracks {
        lassign $item net y
        set xs [lsort -integer $reach($net,$y)]
        set left [expr {[lindex $xs 0] - 40}]
        paint_box metal3 $left [expr {$y - $track_width / 2}] [expr {$spine($net) + 40}] [expr {$y + $track_width / 2}]
        via2_at $spine($net) $y
        if {![info exists lowest($net)] || $y < $lowest($net)} {set lowest($net) $y}
        if {![info exists highest($net)] || $y > $highest($net)} {set highest($net) $y}
    }
    foreach net $nets {
        set half [expr {$spine_width / 2}]
        paint_box metal2 [expr {$spine($net) - $half}] [expr {$lowest($net) - 100}] [expr {$spine($net) + $half}] [expr {$highest($net) + 100}]
    }
    return [array get spine]
}

set pins {}
set tracks {}

# draw the NMOS loads and the cross-coupled pair
set bottom 0
set devices [list \
    [list dummy_load_left nfet_01v8 $size(m3) vss vss vss vss] \
    [list m3 nfet_01v8 $size(m3) vss side1 side1 vss] \
    [list m7 nfet_01v8 $size(m7) vss side2 side1 vss] \
    [list m8 nfet_01v8 $size(m8) vss side1 side2 vss] \
    [list m5 nfet_01v8 $size(m5) vss side2 side2 vss] \
    [list dummy_load_right nfet_01v8 $size(m5) vss vss vss vss]]
set top [row loads 0 $bottom $devices]
set bottom [channel loads $top]

# draw the output mirrors, the gain stage input and the inverter NMOS
set devices [list \
    [list dummy_mirror_left nfet_01v8 $size(m4) vss vss vss vss] \
    [list m4 nfet_01v8 $size(m4) vss mirror side1 vss] \
    [list m6 nfet_01v8 $size(m6) vss pre side2 vss] \
    [list dummy_mirror_right nfet_01v8 $size(m6) vss vss vss vss] \
    [list m11 nfet_01v8 $size(m11) vss out pre vss] \
    [list m13 nfet_01v8_lvt $size(m13) vss uv out vss]]
set top [row mirrors 0 $bottom $devices]
set bottom [channel mirrors $top]

# draw the input cross-quad, M2b and M1b below M1a and M2a, each half in its own well
set devices [list \
    [list dummy_quad_ref_low pfet_01v8_lvt $size(m2) ref ref ref ref] \
    [list m2b pfet_01v8_lvt $size(m2) source side2 ibias ref] \
    [list m1b pfet_01v8_lvt $size(m1) source side1 ibias tap] \
    [list dummy_quad_tap_low pfet_01v8_lvt $size(m1) tap tap tap tap]]
set top [row quad_low 0 $bottom $devices]
set bottom [channel quad_low $top]

set devices [list \
    [list dummy_quad_tap_high pfet_01v8_lvt $size(m1) tap tap tap tap] \
    [list m1a pfet_01v8_lvt $size(m1) source side1 ibias tap] \
    [list m2a pfet_01v8_lvt $size(m2) source side2 ibias ref] \
    [list dummy_quad_ref_high pfet_01v8_lvt $size(m2) ref ref ref ref]]
set top [row quad_high 0 $bottom $devices]
set bottom [channel quad_high $top]

# draw the vdd devices, the limiters beside the unity mirror between its dummies
set devices [list \
    [list ms pfet_01v8_lvt $size(ms) vdd source ibias vdd] \
    [list m0s pfet_01v8_lvt $size(m0s) vdd feed ibias vdd] \
    [list m12s pfet_01v8_lvt $size(m12s) vdd load_source ibias vdd] \
    [list dummy_unity_left pfet_01v8_lvt $size(m9) vdd vdd vdd vdd] \
    [list m9 pfet_01v8_lvt $size(m9) vdd mirror mirror vdd] \
    [list m10 pfet_01v8_lvt $size(m10) vdd pre mirror vdd] \
    [list dummy_unity_right pfet_01v8_lvt $size(m10) vdd vdd vdd vdd] \
    [list m14 pfet_01v8_lvt $size(m14) vdd uv out vdd]]
set top [row supply 0 $bottom $devices]
set bottom [channel supply $top]

# draw the vref devices, the bias diode and the gain-stage load
set devices [list \
    [list m0 pfet_01v8_lvt $size(m0) feed ibias ibias vref] \
    [list m12 pfet_01v8_lvt $size(m12) load_source out ibias vref]]
set top [row reference 0 $bottom $devices]
set bottom [channel reference $top]

# join the channels on spines to the right of the widest row
set right 0
foreach pin $pins {
    set x [lindex $pin 2]
    if {$x > $right} {set right $x}
}
set ports {vdd vss tap ref vref ibias uv}
set nets $ports
foreach item $tracks {
    set net [lindex $item 0]
    if {[lsearch $nets $net] < 0} {lappend nets $net}
}
array set spine [spines [expr {$right + 2000}] $nets]

# label the ports on their spines
set index 1
foreach net $ports {
    set x $spine($net)
    set y [lindex [lsort -integer [lmap item $tracks {lindex $item 1}]] end]
    foreach item $tracks {
        lassign $item name track_y
        if {$name eq $net && $track_y < $y} {set y $track_y}
    }
    box [expr {$x - 40}] [expr {$y + 60}] [expr {$x + 40}] [expr {$y + 100}]
    label $net c metal2
    port make $index
    incr index
}

# write the cell, its devices and the GDS under build
select top cell
file mkdir build
cd build
writeall force
gds write fw_core.gds
quit -noprompt
