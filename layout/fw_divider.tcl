# frost-warden divider layout

# resistor unit and kick capacitor, in um
set unit(w) 0.35
set unit(l) 113
set kick(w) 5
set kick(l) 5

# row left to right, as group and unit count, with the dummies at each end on vss
set dummies 2
set row {
    {comp_left 6}
    {top_left 18}
    {centre 18}
    {top_right 18}
    {comp_right 6}
}

# string units from vstor down to the tap and to hyst
set tap_at 36
set hyst_at 53

# grid in internal units of 5 nm
set pitch 166
set track_offset 200
set stub_offset 400

load fw_divider -force
snap internal
drc off

# box and via painting shared by the layout scripts
source layout/shapes.tcl

# paint a small patch, label it as a port
proc port_patch {net layer x y index} {
    paint_box $layer [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
    box [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
    label $net c $layer
    port make $index
}

# place the whole row in one ring
# The generator draws nx units side by side without joining them, so the snake and the jumps are
# drawn here on the pads. The ring carries metal1 on its left and right sides only, so that the
# stubs and the hysteresis wire can cross its top and bottom on metal1.
set units 0
foreach group $row {
    lassign $group name count
    set first($name) [expr {$dummies + $units}]
    set count_of($name) $count
    incr units $count
}
set total [expr {$units + 2 * $dummies}]
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p35 units w $unit(w) l $unit(l) nx $total guard 1 viagl 100 viagr 100
lassign [box values] llx lly urx ury
set rcx [expr {($llx + $urx) / 2}]
set rcy [expr {($lly + $ury) / 2}]

# pads and ring edges of the generated row
# Each pad is 0.25 um wide and runs from l/2 + 0.95 um to l/2 + 2.05 um off the row centre.
set pad_y(top) [expr {$rcy + round($unit(l) * 100) + 200}]
set pad_y(bottom) [expr {$rcy - round($unit(l) * 100) - 200}]
set ring_y(top) [expr {$rcy + round($unit(l) * 100) + 546}]
set ring_y(bottom) [expr {$rcy - round($unit(l) * 100) - 546}]
set ring_x(left) [expr {$rcx - ($total - 1) * $pitch / 2 - 148}]
set ring_x(right) [expr {$rcx + ($total - 1) * $pitch / 2 + 148}]
set sign(top) 1
set sign(bottom) -1
set other(top) bottom
set other(bottom) top

proc unit_x {index} {
    global rcx total pitch
    return [expr {$rcx + $index * $pitch - ($total - 1) * $pitch / 2}]
}

# join two units at one side, on metal1 when they touch, else over a metal2 jump beyond the ring
proc join_units {a b side} {
    global pad_y ring_y sign track_offset
    set xa [unit_x $a]
    set xb [unit_x $b]
    if {abs($a - $b) == 1} {
        paint_box metal1 [expr {min($xa, $xb) - 25}] [expr {$pad_y($side) - 50}] [expr {max($xa, $xb) + 25}] [expr {$pad_y($side) + 50}]
        return
    }
    set track [expr {$ring_y($side) + $sign($side) * $track_offset}]
    foreach x [list $xa $xb] {
        via1_at $x $pad_y($side)
        paint_box metal2 [expr {$x - 26}] $pad_y($side) [expr {$x + 26}] [expr {$track + $sign($side) * 30}]
    }
    paint_box metal2 [expr {min($xa, $xb) - 26}] [expr {$track - 30}] [expr {max($xa, $xb) + 26}] [expr {$track + 30}]
}

# wire a chain of units entering the first at side, and return the node list as unit pairs and sides
proc chain {units side} {
    global other
    set nodes [list [list {} [lindex $units 0] $side]]
    for {set k 1} {$k < [llength $units]} {incr k} {
        set side $other($side)
        set a [lindex $units [expr {$k - 1}]]
        set b [lindex $units $k]
        join_units $a $b $side
        lappend nodes [list $a $b $side]
    }
    lappend nodes [list [lindex $units end] {} $other($side)]
    return $nodes
}

proc span {from count step} {
    set found {}
    for {set k 0} {$k < $count} {incr k} {lappend found [expr {$from + $step * $k}]}
    return $found
}

# string from vstor through both Rtop groups to the tap, then the centre group down to vss
set string [concat \
    [span $first(top_left) $count_of(top_left) 1] \
    [span [expr {$first(top_right) + $count_of(top_right) - 1}] $count_of(top_right) -1] \
    [span [expr {$first(centre) + $count_of(centre) - 1}] $count_of(centre) -1]]
set string_nodes [chain $string bottom]

# Rcomp from vref through both outer groups to ref
set comp [concat [span $first(comp_left) $count_of(comp_left) 1] [span $first(comp_right) $count_of(comp_right) 1]]
set comp_nodes [chain $comp top]

# node position as x, pad y and side
proc node_at {node} {
    global pad_y
    lassign $node a b side
    if {$a eq {}} {set x [unit_x $b]} elseif {$b eq {}} {set x [unit_x $a]} else {set x [expr {([unit_x $a] + [unit_x $b]) / 2}]}
    return [list $x $pad_y($side) $side]
}

# strap the dummies to the ring sides at both ends
foreach side {top bottom} {
    paint_box metal1 [expr {$ring_x(left) - 23}] [expr {$pad_y($side) - 50}] [expr {[unit_x [expr {$dummies - 1}]] + 25}] [expr {$pad_y($side) + 50}]
    paint_box metal1 [expr {[unit_x [expr {$total - $dummies}]] - 25}] [expr {$pad_y($side) - 50}] [expr {$ring_x(right) + 23}] [expr {$pad_y($side) + 50}]
}

# tie the lower end of Rbot to the ring through its own contact
lassign [node_at [lindex $string_nodes end]] vss_x vss_pad vss_side
set contact_y [expr {$ring_y($vss_side) - $sign($vss_side) * 17}]
paint_box locali [expr {$vss_x - 80}] [expr {$contact_y - $sign($vss_side) * 70}] [expr {$vss_x + 80}] [expr {$contact_y + $sign($vss_side) * 50}]
paint_box viali [expr {$vss_x - 17}] [expr {$contact_y - 17}] [expr {$vss_x + 17}] [expr {$contact_y + 17}]
paint_box metal1 [expr {$vss_x - 30}] $vss_pad [expr {$vss_x + 30}] [expr {$contact_y + $sign($vss_side) * 47}]

# place MH above the row, its drain to the right of the hyst node
lassign [node_at [lindex $string_nodes $hyst_at]] hyst_x hyst_pad hyst_side
set mh_bottom [expr {$ring_y(top) + 436}]
box [expr {$hyst_x - 250 - 246}] $mh_bottom [expr {$hyst_x - 250 - 246}] $mh_bottom
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt mh w 6 l 0.5 nf 1 guard 1 viagl 100
lassign [box values] llx lly urx ury
set mcx [expr {($llx + $urx) / 2}]
set mcy [expr {($lly + $ury) / 2}]

# wire hyst up beside the ring of MH and into its drain
paint_box metal1 [expr {$hyst_x - 30}] $hyst_pad [expr {$hyst_x + 30}] [expr {$mcy + 50}]
paint_box metal1 [expr {$mcx + 56}] [expr {$mcy - 50}] [expr {$hyst_x + 30}] [expr {$mcy + 50}]

# strap the source to the ring of MH, and tie that ring to the row ring on locali
paint_box metal1 [expr {$mcx - 216}] [expr {$mcy - 50}] [expr {$mcx - 56}] [expr {$mcy + 50}]
paint_box locali [expr {$mcx - 150}] [expr {$ring_y(top) - 17}] [expr {$mcx - 50}] [expr {$mcy - 740}]

# place the kick capacitor above the right end of the row
# Metal3 must keep 1.34 um from the MIM layer, so the top-plate via3 and the bottom-plate stub sit
# that far below and beside it. The top plate is the first terminal (ref), as in the extraction.
set cap_x [unit_x $first(comp_right)]
set cap_y [expr {$ring_y(top) + 1236}]
box $cap_x $cap_y $cap_x $cap_y
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 ckick w $kick(w) l $kick(l)
lassign [box values] llx lly urx ury
set tx [expr {$llx + 136}]
set ty [expr {$lly - 300}]
paint_box metal4 [expr {$tx - 50}] [expr {$lly + 100}] [expr {$tx + 50}] [expr {$ty - 50}]
paint_box metal3 [expr {$tx - 50}] [expr {$ty - 50}] [expr {$tx + 50}] [expr {$ty + 50}]
paint_box via3 [expr {$tx - 32}] [expr {$ty - 32}] [expr {$tx + 32}] [expr {$ty + 32}]
via2_at $tx $ty
set bx [expr {$urx + 40}]
set by [expr {$lly - 260}]
paint_box metal3 [expr {$urx - 56}] [expr {$lly + 100}] [expr {$bx + 50}] [expr {$by - 40}]
via2_at $bx $by

# bring ref up on metal2 to the top plate
lassign [node_at [lindex $comp_nodes end]] ref_x ref_pad ref_side
via1_at $ref_x $ref_pad
paint_box metal2 [expr {$ref_x - 26}] $ref_pad [expr {$ref_x + 26}] [expr {$ty + 30}]
paint_box metal2 $tx [expr {$ty - 30}] [expr {$ref_x + 26}] [expr {$ty + 30}]

# bring uv from the upper gate contact of MH over a metal2 track to the bottom plate
set uv_y [expr {max($mcy + 1000, $ury + 200)}]
paint_box metal1 [expr {$mcx - 46}] [expr {$mcy + 632}] [expr {$mcx + 46}] [expr {$uv_y + 32}]
via1_at $mcx $uv_y
paint_box metal2 [expr {$mcx - 26}] [expr {$uv_y - 30}] [expr {$bx + 28}] [expr {$uv_y + 30}]
paint_box metal2 [expr {$bx - 28}] $by [expr {$bx + 28}] [expr {$uv_y + 30}]

# run a metal1 stub from a node out past the ring, and return its end
proc stub {node} {
    global ring_y sign stub_offset
    lassign [node_at $node] x y side
    set end [expr {$ring_y($side) + $sign($side) * $stub_offset}]
    paint_box metal1 [expr {$x - 30}] $y [expr {$x + 30}] $end
    return [list $x $end]
}

# label the ports in the order of the subcircuit
lassign [stub [lindex $string_nodes 0]] x y
port_patch vstor metal1 $x $y 1
port_patch vss metal1 [expr {$ring_x(left)}] [expr {$rcy - 2000}] 2
lassign [stub [lindex $comp_nodes 0]] x y
port_patch vref metal1 $x $y 3
lassign [stub [lindex $string_nodes $tap_at]] x y
port_patch tap metal1 $x $y 4
port_patch ref metal2 $ref_x [expr {$ring_y(top) + 200}] 5
port_patch uv metal2 $mcx $uv_y 6

# write the cell, its devices and the GDS under build
select top cell
puts "fw_divider bounding box [box values]"
file mkdir build
cd build
writeall force
gds write fw_divider.gds
quit -noprompt
