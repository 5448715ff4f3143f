* frost_warden offset bench
.include benches/core_frame.spice
.include circuits/fw_core.spice
.include benches/tap_ramp.spice

.control
set num_threads=1
tran 50u 20m 0 10u
set filetype=ascii
write offset.raw v(tap) v(ref) v(vdd) v(uv) v(ibias) v(mark_expect) v(mark_window)
linearize
write offset_nodes.raw
.endc
.end
