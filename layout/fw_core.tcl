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
set size(mc) {7 20}
set size(md) {10 1}
set size(ml) {1 1}
set size(mip) {1 2}
set size(min) {1 2}
set size(mh) {2 0.5}
set size(mu) {12 1}
set size(ct) {16 16}

# placement grid in internal units of 5 nm
set well_gap 300
set track_pitch 400
set track_width 70
set channel_margin 300
set spine_gap 600
set spine_pitch 600
set spine_width 60
set vertical_width 40

load fw_core -force
snap internal
drc off

# paint one layer on a box given by any two corners
proc paint_box {layer x0 y0 x1 y1} {
    box [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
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

# place one device with its well corner at x and its well edge on edge, and note its pins
# A device that faces up has its pins at its top and its well top on edge, one that faces down the mirror image.
# Terminal offsets are those of the kit's generator for nf 1 with the ring contacted on the left.
proc device {channel facing name kind dims source drain gate body x edge} {
    global pins placed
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
    set sign [expr {$facing eq "up" ? 1 : -1}]
    set cx [expr {$x + $li / 2 + 196}]
    set cy [expr {$edge - $sign * ($wi / 2 + $well)}]
    box [expr {$cx - $li / 2 - 143}] [expr {$cy - $wi / 2 - $frame}] [expr {$cx - $li / 2 - 143}] [expr {$cy - $wi / 2 - $frame}]
    magic::gencell sky130::sky130_fd_pr__$kind $name w $w l $l nf 1 guard 1 viagl 100
    lassign [box values] llx lly urx ury
    set placed($name) [list $llx $lly $urx $ury]
    set cx [expr {($llx + $urx) / 2}]
    set cy [expr {($lly + $ury) / 2}]
    lappend pins [list $channel $source [expr {$cx - $li / 2 - 29}] [expr {$cy + $sign * ($wi / 2 - 60)}]]
    lappend pins [list $channel $drain [expr {$cx + $li / 2 + 29}] [expr {$cy + $sign * ($wi / 2 - 60)}]]
    lappend pins [list $channel $gate $cx [expr {$cy + $sign * ($wi / 2 + $gate_y)}]]
    lappend pins [list $channel $body [expr {$cx - $li / 2 - 143}] [expr {$cy + $sign * ($wi / 2 + $ring_y - 60)}]]
    return $urx
}

# place a row of devices from x0 above bottom, and return its top
proc row {channel facing x0 bottom devices} {
    global well_gap
    set height 0
    foreach item $devices {
        lassign [lindex $item 2] w l
        set tall [expr {round($w * 200) + 438}]
        if {$tall > $height} {set height $tall}
    }
    set top [expr {$bottom + $height}]
    set edge [expr {$facing eq "up" ? $top : $bottom}]
    set x $x0
    foreach item $devices {
        lassign $item name kind dims source drain gate body
        set right [device $channel $facing $name $kind $dims $source $drain $gate $body $x $edge]
        set x [expr {$right + $well_gap}]
    }
    return $top
}

# place the timer capacitor with its lower left plate corner at x y, and note two metal2 pins below it
# Metal3 must keep 1.34 um from the MIM layer, so the top-plate via3 and the bottom-plate stub sit
# that far below and beside it.
proc capacitor {channel name dims top_net bottom_net x y} {
    global pins
    lassign $dims w l
    box $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
    lassign [box values] llx lly urx ury

    # bring the top plate down on metal4 to a via3 and via2 below the plate
    set tx [expr {$llx + 136}]
    set ty [expr {$lly - 300}]
    paint_box metal4 [expr {$tx - 50}] [expr {$lly + 100}] [expr {$tx + 50}] [expr {$ty - 50}]
    paint_box metal3 [expr {$tx - 50}] [expr {$ty - 50}] [expr {$tx + 50}] [expr {$ty + 50}]
    paint_box via3 [expr {$tx - 32}] [expr {$ty - 32}] [expr {$tx + 32}] [expr {$ty + 32}]
    via2_at $tx $ty
    lappend pins [list $channel $top_net $tx $ty metal2]

    # bring the bottom plate out on a metal3 stub past its right edge
    set bx [expr {$urx + 40}]
    set by [expr {$lly - 260}]
    paint_box metal3 [expr {$urx - 56}] [expr {$lly + 100}] [expr {$bx + 50}] [expr {$by - 40}]
    via2_at $bx $by
    lappend pins [list $channel $bottom_net $bx $by metal2]
    return $urx
}

# pin columns of a row placed from x0, as net and x pairs
proc columns {x0 devices} {
    global well_gap
    set found {}
    set x $x0
    foreach item $devices {
        lassign $item name kind dims source drain gate body
        lassign $dims w l
        set li [expr {round($l * 200)}]
        set cx [expr {$x + $li / 2 + 196}]
        lappend found $source [expr {$cx - $li / 2 - 29}] $drain [expr {$cx + $li / 2 + 29}]
        lappend found $gate $cx $body [expr {$cx - $li / 2 - 143}]
        set x [expr {$cx + $li / 2 + 196 + $well_gap}]
    }
    return $found
}

# shift a row that faces down until none of its columns meets a column from below on the way to its track
# A column from below reaches up to its track and one from above down to its own, so two columns
# closer than a via pad and a spacing may pass each other only where the upper track lies higher.
proc clear_start {channel devices} {
    global pins track_y
    for {set x0 0} {$x0 < 20000} {incr x0 20} {
        set clash 0
        foreach {net x} [columns $x0 $devices] {
            foreach pin $pins {
                lassign $pin where other below
                if {$where ne $channel} continue
                if {abs($x - $below) < 100 && $track_y($channel,$net) <= $track_y($channel,$other)} {
                    set clash 1
                    break
                }
            }
            if {$clash} break
        }
        if {!$clash} {return $x0}
    }
    error "no clear start for the row above channel $channel"
}

# list the nets of some rows once each
proc nets_of {args} {
    set nets {}
    foreach devices $args {
        foreach item $devices {
            foreach net [lrange $item 3 6] {
                if {[lsearch $nets $net] < 0} {lappend nets $net}
            }
        }
    }
    return $nets
}

# order nets so that a quiet one lies between two that move
proc interleave {nets} {
    global quiet
    set calm {}
    set moving {}
    foreach net $nets {
        if {[lsearch $quiet $net] >= 0} {lappend calm $net} else {lappend moving $net}
    }
    set order {}
    while {[llength $calm] || [llength $moving]} {
        if {[llength $moving]} {
            lappend order [lindex $moving 0]
            set moving [lrange $moving 1 end]
        }
        if {[llength $calm]} {
            lappend order [lindex $calm 0]
            set calm [lrange $calm 1 end]
        }
    }
    return $order
}

# give each net of a channel its track above bottom, and return the channel top
proc tracks {channel bottom nets} {
    global tracks track_y track_pitch channel_margin
    set y [expr {$bottom + $channel_margin}]
    foreach net [interleave $nets] {
        set track_y($channel,$net) $y
        lappend tracks [list $channel $net $y]
        set y [expr {$y + $track_pitch}]
    }
    return [expr {$y - $track_pitch + $channel_margin}]
}

# run every pin in metal2 to its track
proc route {} {
    global pins track_y vertical_width reach
    set half [expr {$vertical_width / 2}]
    foreach pin $pins {
        lassign $pin channel net x y layer
        set track $track_y($channel,$net)
        if {$layer ne "metal2"} {via1_at $x $y}
        paint_box metal2 [expr {$x - $half}] $y [expr {$x + $half}] $track
        via2_at $x $track
        lappend reach($channel,$net) $x
    }
}

# tell whether a spine at x would pass within a via pad and a spacing of a pin column
proc crowded {x} {
    global pins
    foreach pin $pins {
        if {abs([lindex $pin 2] - $x) < 110} {return 1}
    }
    return 0
}

# lay each track in metal3 out to its net's spine, and each spine in metal2 through its tracks
proc spines {x0 nets} {
    global tracks reach spine_pitch spine_width track_width
    set x $x0
    foreach net $nets {
        while {[crowded $x]} {incr x 20}
        set spine($net) $x
        set x [expr {$x + $spine_pitch}]
    }
    foreach item $tracks {
        lassign $item channel net y
        set xs [lsort -integer $reach($channel,$net)]
        set left [expr {[lindex $xs 0] - 40}]
        set right [expr {[lindex $xs end] + 40}]
        if {[info exists spine($net)]} {
            set left [expr {min($left, $spine($net) - 40)}]
            set right [expr {max($right, $spine($net) + 40)}]
            via2_at $spine($net) $y
            if {![info exists lowest($net)] || $y < $lowest($net)} {set lowest($net) $y}
            if {![info exists highest($net)] || $y > $highest($net)} {set highest($net) $y}
        }
        paint_box metal3 $left [expr {$y - $track_width / 2}] $right [expr {$y + $track_width / 2}]
    }
    foreach net $nets {
        set half [expr {$spine_width / 2}]
        paint_box metal2 [expr {$spine($net) - $half}] [expr {$lowest($net) - 100}] [expr {$spine($net) + $half}] [expr {$highest($net) + 100}]
    }
    return [array get spine]
}

set pins {}
set tracks {}
set quiet {vss vdd vref ibias tap ref feed load_source timer}

# NMOS loads and the cross-coupled pair
set loads [list \
    [list dummy_load_left nfet_01v8 $size(m3) vss vss vss vss] \
    [list m3 nfet_01v8 $size(m3) vss side1 side1 vss] \
    [list m7 nfet_01v8 $size(m7) vss side2 side1 vss] \
    [list m8 nfet_01v8 $size(m8) vss side1 side2 vss] \
    [list m5 nfet_01v8 $size(m5) vss side2 side2 vss] \
    [list dummy_load_right nfet_01v8 $size(m5) vss vss vss vss]]

# input cross-quad, M2b and M1b below M1a and M2a, each half in its own well
# The dummies sit in wells of their own on vdd, so that they add no well capacitance to tap or ref.
set quad_low [list \
    [list dummy_quad_low_left pfet_01v8_lvt $size(m2) vdd vdd vdd vdd] \
    [list m2b pfet_01v8_lvt $size(m2) source side2 ibias ref] \
    [list m1b pfet_01v8_lvt $size(m1) source side1 ibias tap] \
    [list dummy_quad_low_right pfet_01v8_lvt $size(m1) vdd vdd vdd vdd]]
set quad_high [list \
    [list dummy_quad_high_left pfet_01v8_lvt $size(m1) vdd vdd vdd vdd] \
    [list m1a pfet_01v8_lvt $size(m1) source side1 ibias tap] \
    [list m2a pfet_01v8_lvt $size(m2) source side2 ibias ref] \
    [list dummy_quad_high_right pfet_01v8_lvt $size(m2) vdd vdd vdd vdd]]

# output mirrors between their dummies
set mirrors [list \
    [list dummy_mirror_left nfet_01v8 $size(m4) vss vss vss vss] \
    [list m4 nfet_01v8 $size(m4) vss mirror side1 vss] \
    [list m6 nfet_01v8 $size(m6) vss pre side2 vss] \
    [list dummy_mirror_right nfet_01v8 $size(m6) vss vss vss vss]]

# limiters and the unity mirror between its dummies
set supply [list \
    [list ms pfet_01v8_lvt $size(ms) vdd source ibias vdd] \
    [list m0s pfet_01v8_lvt $size(m0s) vdd feed ibias vdd] \
    [list dummy_unity_left pfet_01v8_lvt $size(m9) vdd vdd vdd vdd] \
    [list m9 pfet_01v8_lvt $size(m9) vdd mirror mirror vdd] \
    [list m10 pfet_01v8_lvt $size(m10) vdd pre mirror vdd] \
    [list dummy_unity_right pfet_01v8_lvt $size(m10) vdd vdd vdd vdd]]

# bias diode, gain stage, inverter and power-up hold in one row, so that out and uv stay in one channel
set gain [list \
    [list m0 pfet_01v8_lvt $size(m0) feed ibias ibias vref] \
    [list m12 pfet_01v8_lvt $size(m12) load_source out ibias vref] \
    [list m12s pfet_01v8_lvt $size(m12s) vdd load_source ibias vdd] \
    [list m14 pfet_01v8_lvt $size(m14) vdd uv out vdd] \
    [list m13 nfet_01v8_lvt $size(m13) vss uv out vss] \
    [list m11 nfet_01v8 $size(m11) vss out pre vss] \
    [list mh nfet_01v8_lvt $size(mh) vss out hold vss] \
    [list min nfet_01v8 $size(min) vss hold timer vss] \
    [list mip pfet_01v8_lvt $size(mip) vdd hold timer vdd] \
    [list ml pfet_01v8_lvt $size(ml) vdd timer hold vdd] \
    [list mu pfet_01v8_lvt $size(mu) vdd uv timer vdd] \
    [list md pfet_01v8_lvt $size(md) timer vss vdd vdd] \
    [list mc pfet_01v8_lvt $size(mc) vdd timer ibias vdd]]

# stack the rows in facing pairs, each pair around one channel
# The two quad rows and the mirror and supply rows sit back to back, one well gap apart.
set y [row side up 0 0 $loads]
set y [tracks side $y [nets_of $loads $quad_low]]
set y [row side down [clear_start side $quad_low] $y $quad_low]
set y [row output up 0 [expr {$y + $well_gap}] $quad_high]
set y [tracks output $y [nets_of $quad_high $mirrors]]
set y [row output down [clear_start output $mirrors] $y $mirrors]
set y [row gain up 0 [expr {$y + $well_gap}] $supply]
set y [tracks gain $y [nets_of $supply $gain]]
set gain_bottom $y

# note the right end of the rows below the gain row, where the spines start
set right 0
foreach pin $pins {
    set right [expr {max($right, [lindex $pin 2])}]
}
set y [row gain down [clear_start gain $gain] $gain_bottom $gain]

# place the timer capacitor beside the hold devices, its pins clear of the channel
capacitor gain ct $size(ct) timer vss [expr {[lindex $placed(mc) 2] + 1000}] [expr {$gain_bottom + 700}]
route

# find the nets that more than one channel carries
foreach item $tracks {
    incr count([lindex $item 1])
}
set shared {}
foreach net {side1 vss side2 tap source ref mirror vdd pre ibias feed vref out load_source uv timer hold} {
    if {[info exists count($net)] && $count($net) > 1} {lappend shared $net}
}

# join the channels on spines to the right of the rows below the gain row
# The spines end in the gain channel, so they only have to keep clear of the gain row's pin columns.
array set spine [spines [expr {$right + $spine_gap}] $shared]

# label the ports on their spines, or on their one track
set index 1
foreach net {vdd vss tap ref vref ibias uv} {
    set y {}
    foreach item $tracks {
        lassign $item channel name track
        if {$name eq $net && ($y eq {} || $track < $y)} {
            set y $track
            set where $channel
        }
    }
    if {[info exists spine($net)]} {
        set x $spine($net)
    } else {
        set x [expr {[lindex [lsort -integer $reach($where,$net)] end] - 100}]
    }
    box [expr {$x - 30}] [expr {$y - 30}] [expr {$x + 30}] [expr {$y + 30}]
    label $net c metal3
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
