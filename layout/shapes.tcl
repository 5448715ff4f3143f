# frost-warden layout shapes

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

# print the size and area of the top cell
proc report_size {name} {
    select top cell
    lassign [box values] llx lly urx ury
    set width [expr {($urx - $llx) * 0.005}]
    set height [expr {($ury - $lly) * 0.005}]
    puts [format "%s box %d %d %d %d, %.2f um by %.2f um, %.0f um2" $name $llx $lly $urx $ury $width $height [expr {$width * $height}]]
}
