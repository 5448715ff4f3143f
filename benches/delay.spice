* frost_warden delay bench
.include benches/monitor.spice
.include circuits/frost_warden.spice
.param vdd=0.6 vref=0.4 ibias=5n

* 10 V/s ramp for the static trip, back up, then 1 V/ms down
* stimulus held 1 ms after power-up, past the power-up hold
vvdd vdd 0 pwl(0 0 50u {vdd})
vvstor vstor_source 0 pwl(0 1.8 1m 1.8 1.52m 1.28 2m 1.28 18m 1.12 18.5m 1.12 19.18m 1.8 20.5m 1.8 21.3m 1.0 22m 1.0) td=1m

* expected uv and measure windows
vexpect mark_expect 0 pwl(0 0.25 0.5m 0.25 0.501m 0 2m 0 2.001m 0.5 18m 0.5 18.001m 1 18.5m 1 18.501m 0.5 19.4m 0.5 19.401m 0 20.5m 0 20.501m 0.5 21.5m 0.5 21.501m 1) td=1m
vwindow mark_window 0 pwl(0 0 2m 0 2.001m 1 18m 1 18.001m 0 20.5m 0 20.501m 2 21.5m 2 21.501m 0) td=1m

.nodeset v(xdut.tap)=0.6 v(xdut.ref)=0.4 v(xdut.xdiv.hyst)=0.033

.control
set num_threads=1
tran 50u 23m 0 2u
set filetype=ascii
write delay.raw v(vstor) v(vdd) v(uv) v(ibias) v(xdut.tap) v(xdut.ref) v(mark_expect) v(mark_window)
linearize
write delay_nodes.raw
.endc
.end
