* frost_warden headroom bench
.include benches/core_frame.spice
.include circuits/fw_core.spice
.include benches/tap_ramp.spice

.control
set num_threads=1
tran 50u 20m 0 10u
set filetype=ascii

* name the inner nets, which an extracted core spells differently
let pair_source = v(xdut.xpre.source)
let side1 = v(xdut.xpre.side1)
let side2 = v(xdut.xpre.side2)
let mirror = v(xdut.xpre.mirror)
let pre = v(xdut.pre)
let load_source = v(xdut.xgain.load_source)
let gain_out = v(xdut.out)
write headroom.raw v(vdd) v(uv) v(ibias) v(mark_expect) v(mark_window) pair_source side1 side2 mirror pre load_source gain_out
linearize
write headroom_nodes.raw
.endc
.end
