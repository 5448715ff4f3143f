# frost-warden comparator core layout

# device sizes in um, total width, length and fingers
set size(m0s) {24 4 1}
set size(m0) {23.75 4.75 1}
set size(ms) {144 4 6}
set size(m1) {35.6 4.75 4}
set size(m2) {35.6 4.75 4}
set size(m3) {24 3 3}
set size(m5) {24 3 3}
set size(m7) {18 3 2}
set size(m8) {18 3 2}
set size(m4) {12.6 1.5 2}
set size(m6) {12.6 1.5 2}
set size(m9) {20 5 2}
set size(m10) {20 5 2}
set size(m11) {8 0.5 2}
set size(m12s) {72 4 3}
set size(m12) {71.25 4.75 3}
set size(m13) {1 0.5 1}
set size(m14) {1 2 1}
set size(mcopy) {4 10 1}
set size(mload) {0.42 3.5 1}
set size(msink) {0.42 7 1}
set size(mdiode) {0.42 5 1}
set size(mhold_down) {3 3 1}
set size(mref) {2 10 1}
set size(mfull) {0.42 3.5 1}
set size(mmirror) {0.42 5 1}
set size(mtrip) {0.42 16 1}
set size(mready_down) {2 1 1}
set size(mwp) {0.42 2 1}
set size(mwn) {1 1 1}
set size(mc) {7 6 1}
set size(mr) {2 0.5 1}
set size(md) {40 1 4}
set size(mip) {16 1 2}
set size(min) {1 2 1}
set size(mbp) {0.42 2 1}
set size(mbn) {2 0.5 1}
set size(mh) {2 0.5 1}
set size(mu) {16 0.5 2}
set size(muf) {16 0.5 2}
set size(ct) {16 16}
set size(cb) {12 12}

# placement grid in internal units of 5 nm
set well_gap 300
set track_pitch 200
set track_width 70
set channel_margin 150
set spine_gap 300
set spine_pitch 200
set spine_width 60
set vertical_width 40

load fw_core -force
snap internal
drc off

# box and via painting shared by the layout scripts
source layout/shapes.tcl

# one finger of a device, for a dummy or a half drawn apart
proc finger {dims} {
    lassign $dims w l nf
    return [list [expr {double($w) / $nf}] $l 1]
}

# outline of a device in internal units: finger width, length, strip pitch, half width and half height
# The generator puts a 0.29 um diffusion strip at each end and between fingers, so the strip pitch
# is the length plus 0.29 um, and the cell reaches 0.835 um past the outer strips.
proc outline {kind dims} {
    lassign $dims w l nf
    set wi [expr {round(double($w) / $nf * 200)}]
    set li [expr {round($l * 200)}]
    set pitch [expr {$li + 58}]
    set half_x [expr {$nf * $pitch / 2 + 167}]
    set half_y [expr {$wi / 2 + ([string match pfet* $kind] ? 219 : 210)}]
    return [list $wi $li $pitch $half_x $half_y]
}

# pin columns of a device centred at cx, as net and x pairs
# The source takes the even strips from the left and the drain the odd ones, so the drain gets the
# inner strips of an even finger count. The source pin sits on the leftmost strip, clear of the drain
# bar, and the gate pin on the last finger.
proc device_columns {kind dims cx source drain gate body} {
    lassign $dims w l nf
    lassign [outline $kind $dims] wi li pitch half_x half_y
    set left [expr {$cx - $nf * $pitch / 2}]
    return [list $source $left $drain [expr {$left + $pitch}] \
        $gate [expr {$left + $nf * $pitch - $pitch / 2}] $body [expr {$cx - $half_x + 53}]]
}

# place one device with its cell corner at x and its edge on edge, strap its fingers, and note its pins
# A device that faces up has its pins at its top and its top on edge, one that faces down the mirror image.
# Sources and drains are strapped on two metal2 bars across the strips and the gates on a metal1 bar
# across the gate contacts, so each terminal leaves the device on one pin.
proc device {channel facing name kind dims source drain gate body x edge} {
    global pins placed
    lassign $dims w l nf
    lassign [outline $kind $dims] wi li pitch half_x half_y
    set gate_y [expr {[string match pfet* $kind] ? 64 : 55}]
    set ring_y [expr {[string match pfet* $kind] ? 161 : 152}]
    set sign [expr {$facing eq "up" ? 1 : -1}]
    set cx [expr {$x + $half_x}]
    set cy [expr {$edge - $sign * $half_y}]
    box [expr {$cx - $half_x + 53}] [expr {$cy - $half_y + 53}] [expr {$cx - $half_x + 53}] [expr {$cy - $half_y + 53}]
    set fingers [expr {double($w) / $nf}]
    magic::gencell sky130::sky130_fd_pr__$kind $name w $fingers l $l nf $nf guard 1 viagl 100
    lassign [box values] llx lly urx ury
    set placed($name) [list $llx $lly $urx $ury]
    set cx [expr {($llx + $urx) / 2}]
    set cy [expr {($lly + $ury) / 2}]
    set left [expr {$cx - $nf * $pitch / 2}]
    set drain_y [expr {$cy + $sign * ($wi / 2 - 60)}]

    # a finger narrower than 0.6 um takes its pin pads on its centre, clear of the gate contact bar
    if {$wi < 120} {set drain_y $cy}
    set source_y [expr {$cy + $sign * ($wi / 2 - 160)}]
    set layer metal1
    if {$nf > 1} {
        set layer metal2

        # strap the drain strips and the source strips on metal2
        for {set strip 0} {$strip <= $nf} {incr strip} {
            set sx [expr {$left + $strip * $pitch}]
            if {$strip % 2} {via1_at $sx $drain_y} else {via1_at $sx $source_y}
        }
        set last_drain [expr {$nf % 2 ? $nf : $nf - 1}]
        set last_source [expr {$nf % 2 ? $nf - 1 : $nf}]
        paint_box metal2 [expr {$left + $pitch - 26}] [expr {$drain_y - 32}] [expr {$left + $last_drain * $pitch + 26}] [expr {$drain_y + 32}]
        paint_box metal2 [expr {$left - 26}] [expr {$source_y - 32}] [expr {$left + $last_source * $pitch + 26}] [expr {$source_y + 32}]

        # strap the gate contacts on metal1 over the strip ends
        set bar_low [expr {$gate_y - 23}]
        set bar_high [expr {$gate_y + 23}]
        paint_box metal1 [expr {$left + 33}] [expr {$cy + $sign * ($wi / 2 + $bar_low)}] [expr {$left + $nf * $pitch - 33}] [expr {$cy + $sign * ($wi / 2 + $bar_high)}]
    } else {
        set source_y $drain_y
    }
    foreach {net column} [device_columns $kind $dims $cx $source $drain $gate $body] role {source drain gate body} {
        switch $role {
            source {lappend pins [list $channel $net $column $source_y $layer]}
            drain {lappend pins [list $channel $net $column $drain_y $layer]}
            gate {lappend pins [list $channel $net $column [expr {$cy + $sign * ($wi / 2 + $gate_y)}] metal1]}
            body {lappend pins [list $channel $net $column [expr {$cy + $sign * ($wi / 2 + $ring_y - 60)}] metal1]}
        }
    }
    return $urx
}

# place a row of devices from x0 above bottom, and return its top
proc row {channel facing x0 bottom devices} {
    global well_gap
    set height 0
    foreach item $devices {
        lassign [outline [lindex $item 1] [lindex $item 2]] wi li pitch half_x half_y
        set height [expr {max($height, 2 * $half_y)}]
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

# place a capacitor with its lower left corner at x y, and note two metal2 pins below it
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

# outline of a capacitor cell in internal units, width and height
# The generator's cell reaches 1.86 um past the plate in x and 0.4 um in y.
proc cap_extent {dims} {
    lassign $dims w l
    return [list [expr {round($w * 200) + 372}] [expr {round($l * 200) + 80}]]
}

# pin columns of a row placed from x0, as net and x pairs
proc columns {x0 devices} {
    global well_gap
    set found {}
    set x $x0
    foreach item $devices {
        lassign $item name kind dims source drain gate body
        lassign [outline $kind $dims] wi li pitch half_x half_y
        set cx [expr {$x + $half_x}]
        lappend found {*}[device_columns $kind $dims $cx $source $drain $gate $body]
        set x [expr {$cx + $half_x + $well_gap}]
    }
    return $found
}

# shift a row that faces down, from x0 on, until none of its columns meets a column from below on the way to its track
# A column from below reaches up to its track and one from above down to its own, so two columns
# closer than a via pad and a spacing may pass each other only where the upper track lies higher.
proc clear_start {channel devices {x0 0}} {
    global pins track_y
    for {} {$x0 < 40000} {incr x0 20} {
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

# find the first x, from x0 on, where capacitor pins at the given offsets meet no column from below
# A capacitor pin comes down from above to its track, so it may pass a column from below only where
# that column's track lies lower, as in clear_start.
proc clear_caps {channel columns {x0 0}} {
    global pins track_y
    for {} {$x0 < 40000} {incr x0 20} {
        set clash 0
        foreach {net dx} $columns {
            foreach pin $pins {
                lassign $pin where other below
                if {$where ne $channel} continue
                if {abs($x0 + $dx - $below) < 100 && $track_y($channel,$net) <= $track_y($channel,$other)} {
                    set clash 1
                    break
                }
            }
            if {$clash} break
        }
        if {!$clash} {return $x0}
    }
    error "no clear place for the capacitors above channel $channel"
}

# width of a row of devices
proc row_width {devices} {
    global well_gap
    set width [expr {-$well_gap}]
    foreach item $devices {
        lassign [outline [lindex $item 1] [lindex $item 2]] wi li pitch half_x half_y
        set width [expr {$width + 2 * $half_x + $well_gap}]
    }
    return $width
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

# give each net of a channel its track above bottom, in the given order, and return the channel top
proc tracks {channel bottom nets} {
    global tracks track_y track_pitch channel_margin
    set y [expr {$bottom + $channel_margin}]
    foreach net $nets {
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
set quiet {vss vdd vref ibias tap ref feed load_source timer replica_full}

# NMOS loads, interdigitated with the cross-coupled pair
set loads [list \
    [list dummy_load_left nfet_01v8 [finger $size(m3)] vss vss vss vss] \
    [list m3 nfet_01v8 $size(m3) vss side1 side1 vss] \
    [list m7 nfet_01v8 $size(m7) vss side2 side1 vss] \
    [list m8 nfet_01v8 $size(m8) vss side1 side2 vss] \
    [list m5 nfet_01v8 $size(m5) vss side2 side2 vss] \
    [list dummy_load_right nfet_01v8 [finger $size(m5)] vss vss vss vss]]

# input cross-quad, M2b and M1b below M1a and M2a, each half in its own well, and M11 beside it
# The dummies sit in wells of their own on vdd, so that they add no well capacitance to tap or ref.
# M11 ends the upper row under M6, so that pre stays in one channel.
set quad_low [list \
    [list dummy_quad_low_left pfet_01v8_lvt [finger $size(m2)] vdd vdd vdd vdd] \
    [list m2b pfet_01v8_lvt $size(m2) source side2 ibias ref] \
    [list m1b pfet_01v8_lvt $size(m1) source side1 ibias tap] \
    [list dummy_quad_low_right pfet_01v8_lvt [finger $size(m1)] vdd vdd vdd vdd]]
set quad_high [list \
    [list dummy_quad_high_left pfet_01v8_lvt [finger $size(m1)] vdd vdd vdd vdd] \
    [list m1a pfet_01v8_lvt $size(m1) source side1 ibias tap] \
    [list m2a pfet_01v8_lvt $size(m2) source side2 ibias ref] \
    [list dummy_quad_high_right pfet_01v8_lvt [finger $size(m2)] vdd vdd vdd vdd] \
    [list m11 nfet_01v8_lvt $size(m11) vss out pre vss]]

# unity mirror in halves about a common centre, then the output mirrors between their dummies
# M10b is drawn with its drain on the left, so that the two pre strips face each other, and M6
# comes before M4, so that pre stays short.
set mirrors [list \
    [list dummy_unity_left pfet_01v8_lvt [finger $size(m9)] vdd vdd vdd vdd] \
    [list m9a pfet_01v8_lvt [finger $size(m9)] vdd mirror mirror vdd] \
    [list m10a pfet_01v8_lvt [finger $size(m10)] vdd pre mirror vdd] \
    [list m10b pfet_01v8_lvt [finger $size(m10)] pre vdd mirror vdd] \
    [list m9b pfet_01v8_lvt [finger $size(m9)] vdd mirror mirror vdd] \
    [list dummy_unity_right pfet_01v8_lvt [finger $size(m9)] vdd vdd vdd vdd] \
    [list dummy_mirror_left nfet_01v8 [finger $size(m6)] vss vss vss vss] \
    [list m6 nfet_01v8 $size(m6) vss pre side2 vss] \
    [list m4 nfet_01v8 $size(m4) vss mirror side1 vss] \
    [list dummy_mirror_right nfet_01v8 [finger $size(m4)] vss vss vss vss]]

# pair limiter and bias diode
set supply [list \
    [list ms pfet_01v8_lvt $size(ms) vdd source ibias vdd] \
    [list m0s pfet_01v8_lvt $size(m0s) vdd feed ibias vdd] \
    [list m0 pfet_01v8_lvt $size(m0) feed ibias ibias vref]]

# gain load and output inverter, the inverter next to the out spine
set gain [list \
    [list m12s pfet_01v8_lvt $size(m12s) vdd load_source ibias vdd] \
    [list m12 pfet_01v8_lvt $size(m12) load_source out ibias vref] \
    [list m14 pfet_01v8_lvt $size(m14) vdd uv out vdd] \
    [list m13 nfet_01v8_lvt $size(m13) vss uv out vss]]

# power-up hold, its timer and output inverters
set hold [list \
    [list md pfet_01v8_lvt $size(md) vdd timer vdd vdd] \
    [list mu pfet_01v8_lvt $size(mu) vdd uv released vdd] \
    [list muf pfet_01v8_lvt $size(muf) vdd uvd released vdd] \
    [list mc pfet_01v8_lvt $size(mc) vdd timer ibias vdd] \
    [list mip pfet_01v8_lvt $size(mip) vdd hold timer vdd] \
    [list mbp pfet_01v8_lvt $size(mbp) vdd released hold vdd] \
    [list mr nfet_01v8_lvt $size(mr) vss timer waiting vss] \
    [list min nfet_01v8 $size(min) vss hold timer vss] \
    [list mbn nfet_01v8_lvt $size(mbn) vss released hold vss] \
    [list mh nfet_01v8_lvt $size(mh) vss out hold vss]]

# hold replica, the copies below the replica channel and the diodes above it, in the order that lets the upper row start at the left
set replica_low [list \
    [list mcopy pfet_01v8_lvt $size(mcopy) vdd replica_side ibias vdd] \
    [list mref pfet_01v8_lvt $size(mref) vdd replica_full ibias vdd] \
    [list msink nfet_01v8 $size(msink) vss replica_mirror replica_side vss] \
    [list mtrip nfet_01v8_lvt $size(mtrip) vss ready replica_full vss] \
    [list mwp pfet_01v8_lvt $size(mwp) vdd waiting ready vdd] \
    [list mwn nfet_01v8 $size(mwn) vss waiting ready vss] \
    [list mready_down nfet_01v8 $size(mready_down) vss vss ready vss]]
set replica_high [list \
    [list mfull nfet_01v8_lvt $size(mfull) vss replica_full replica_full vss] \
    [list mdiode pfet_01v8_lvt $size(mdiode) vdd replica_mirror replica_mirror vdd] \
    [list mhold_down nfet_01v8 $size(mhold_down) vss vss replica_mirror vss] \
    [list mmirror pfet_01v8_lvt $size(mmirror) vdd ready replica_mirror vdd] \
    [list mload nfet_01v8 $size(mload) vss replica_side replica_side vss]]

# stack the rows in facing pairs, each pair around one channel
# The output and gain channels order their tracks by hand, so that pre lies at the edge beside vss,
# and out and uv stay away from the input, side and bias nets.
set y [row side up 0 0 $loads]
set y [tracks side $y [interleave [nets_of $loads $quad_low]]]
set y [row side down [clear_start side $quad_low] $y $quad_low]
set y [row output up 0 [expr {$y + $well_gap}] $quad_high]
set y [tracks output $y {tap ibias ref side1 side2 source out vdd mirror vss pre}]
set y [row output down [clear_start output $mirrors] $y $mirrors]
set y [row gain up 0 [expr {$y + $well_gap}] $supply]
set y [tracks gain $y {source feed ibias vref vdd vss load_source out uv}]
set gain_bottom $y

# note the right end of the rows so far, where the spines start
set right 0
foreach pin $pins {
    set right [expr {max($right, [lindex $pin 2])}]
}

# align the gain row's right end with the rows below
set y [row gain down [clear_start gain $gain [expr {max(0, $right - [row_width $gain])}]] $gain_bottom $gain]
set y [row hold up 0 [expr {$y + $well_gap}] $hold]

# the capacitors' nets take the top tracks of the hold channel, vss highest
set y [tracks hold $y {ibias out vdd uv hold uvd waiting timer released vss}]
set hold_top $y

# place the timer and hold-down capacitors side by side above the hold channel, clear of the row's pins
lassign [cap_extent $size(ct)] ct_width ct_height
lassign [cap_extent $size(cb)] cb_width cb_height
set cb_offset [expr {$ct_width + 800}]
set cap_x [clear_caps hold [list timer 136 vss [expr {$ct_width + 40}] \
    released [expr {$cb_offset + 136}] vss [expr {$cb_offset + $cb_width + 40}]]]
capacitor hold ct $size(ct) timer vss $cap_x [expr {$hold_top + 500}]
capacitor hold cb $size(cb) released vss [expr {$cap_x + $cb_offset}] [expr {$hold_top + 500}]

# the replica rows around their own channel above the capacitors
set y [row replica up 0 [expr {$hold_top + 500 + max($ct_height, $cb_height) + $well_gap}] $replica_low]
set y [tracks replica $y [interleave [nets_of $replica_low $replica_high]]]
set y [row replica down [clear_start replica $replica_high] $y $replica_high]
foreach pin $pins {
    set right [expr {max($right, [lindex $pin 2])}]
}
route

# find the nets that more than one channel carries
foreach item $tracks {
    incr count([lindex $item 1])
}
set shared {}
foreach net {side1 tap side2 ref source ibias vdd vss out uv pre mirror feed vref load_source timer hold uvd released waiting ready replica_side replica_mirror replica_full} {
    if {[info exists count($net)] && $count($net) > 1} {lappend shared $net}
}

# join the channels on spines to the right of every row
array set spine [spines [expr {$right + $spine_gap}] $shared]

# label the ports on their spines, or on their one track
set index 1
foreach net {vdd vss tap ref vref ibias uv hold uvd} {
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

# note a tap point on each hold-channel track that the deglitch timer needs, for the macro top cell
# The points lie right of both capacitors, whose metal4 a rise from further left would meet, one a 0.9 um pitch
# apart. A track without a spine ends at its last pin, so it is drawn out past its point, and back under
# its label, which lies 0.5 um left of its last pin.
set tap_x [expr {$cap_x + $cb_offset + $cb_width + 300}]
set taps [open build/fw_core_taps.txt w]
foreach net {vdd vss ibias uv hold uvd} {
    set y $track_y(hold,$net)
    set xs [lsort -integer $reach(hold,$net)]
    set last [lindex $xs end]
    if {![info exists spine($net)] && $last < $tap_x + 100} {
        set first [expr {min([lindex $xs 0] - 40, $last - 140)}]
        paint_box metal3 $first [expr {$y - $track_width / 2}] [expr {$tap_x + 100}] [expr {$y + $track_width / 2}]
    }
    puts $taps [list $net $tap_x $y]
    incr tap_x 180
}
close $taps

# write the cell, its devices and the GDS under build
select top cell
file mkdir build
cd build
writeall force
gds write fw_core.gds
quit -noprompt
