* frost_warden function bench
.include benches/monitor.spice
.include circuits/frost_warden.spice
.include benches/function_run.spice

.nodeset v(xdut.tap)=0.6 v(xdut.ref)=0.4 v(xdut.xdiv.hyst)=0.033

.control
set num_threads=1
tran 20u 8.7m 0 5u
set filetype=ascii
write function.raw v(vstor) v(vdd) v(uv) v(ibias) v(xdut.tap) v(xdut.ref) v(mark_expect) v(mark_window)
linearize
write function_nodes.raw
.endc
.end
