* frost_warden VSTOR dip bench
.include benches/monitor.spice
.include circuits/frost_warden.spice
.param vdd=0.6 vref=0.4 ibias=5n

* power-up at 1.30 V, a 40 us dip to 1.10 V at 1.5 ms and a 1 ms dip at 2 ms, edges of 1 us
vvdd vdd 0 pwl(0 0 50u {vdd})
vvstor vstor_source 0 pwl(0 1.3 1.5m 1.3 1.501m 1.1 1.541m 1.1 1.542m 1.3 2m 1.3 2.001m 1.1 3.001m 1.1 3.002m 1.3 3.5m 1.3)

* expected uv and uvd (0 low, 0.25 free), the short dip in window 1 and the long one in window 2
vexpect mark_expect 0 pwl(0 0.25 1.2m 0.25 1.201m 0 1.5m 0 1.501m 0.25 3.4m 0.25 3.401m 0 3.5m 0)
vexpectd mark_uvd 0 pwl(0 0.25 1.2m 0.25 1.201m 0 1.5m 0 1.501m 0.25 3.4m 0.25 3.401m 0 3.5m 0)
vwindow mark_window 0 pwl(0 0 1.5m 0 1.501m 1 2m 1 2.001m 2 3.4m 2 3.401m 0 3.5m 0)

.nodeset v(xdut.tap)=0.43 v(xdut.ref)=0.4 v(xdut.xdiv.hyst)=0.024

.control
set num_threads=1
tran 2u 3.5m 0 1u
set filetype=ascii
write dip.raw v(vstor) v(vdd) v(uv) v(uvd) v(ibias) v(mark_expect) v(mark_uvd) v(mark_window)
linearize
write dip_nodes.raw
.endc
.end
