* frost_warden trip bench
.include benches/monitor.spice
.include circuits/frost_warden.spice
.param vdd=0.6 vref=0.4 ibias=5n

* power-up at 1.8 V, then 10 V/s down through the trip and back up
* stimulus held 1 ms after power-up, past the power-up hold
vvdd vdd 0 pwl(0 0 50u {vdd})
vvstor vstor_source 0 pwl(0 1.8 1m 1.8 1.52m 1.28 2m 1.28 18m 1.12 19m 1.12 40m 1.33 41m 1.33) td=1m

* expected uv (0 low, 1 high, 0.5 one edge, 0.25 free) and measure windows
vexpect mark_expect 0 pwl(0 0.25 0.5m 0.25 0.501m 0 2m 0 2.001m 0.5 18m 0.5 18.001m 1 19m 1 19.001m 0.5 40m 0.5 40.001m 0) td=1m
vwindow mark_window 0 pwl(0 0 2m 0 2.001m 1 18m 1 18.001m 0 19m 0 19.001m 2 40m 2 40.001m 0) td=1m

.nodeset v(xdut.tap)=0.6 v(xdut.ref)=0.4 v(xdut.xdiv.hyst)=0.033

.control
set num_threads=1
tran 50u 42m 0 10u
set filetype=ascii
write trip.raw v(vstor) v(vdd) v(uv) v(ibias) v(xdut.tap) v(xdut.ref) v(mark_expect) v(mark_window)
linearize
write trip_nodes.raw
.endc
.end
