* frost_warden supply bench
.include benches/monitor.spice
.include circuits/frost_warden.spice
.param vdd=0.6 vref=0.4 ibias=5n

* falling 10 V/s ramp at VDD 0.54 V, then again at 0.66 V
* stimulus held 1 ms after power-up, past the power-up hold
vvdd vdd 0 pwl(0 0 50u 0.54 22m 0.54 22.1m 0.66 42.5m 0.66)
vvstor vstor_source 0 pwl(0 1.8 1m 1.8 1.52m 1.28 2m 1.28 18m 1.12 18.5m 1.12 19.18m 1.8 20.5m 1.8 21.02m 1.28 21.5m 1.28 37.5m 1.12 38.5m 1.12) td=1m

* expected uv and measure windows
vexpect mark_expect 0 pwl(0 0.25 0.5m 0.25 0.501m 0 2m 0 2.001m 0.5 18m 0.5 18.001m 1 18.5m 1 18.501m 0.5 19.4m 0.5 19.401m 0 21.5m 0 21.501m 0.5 37.5m 0.5 37.501m 1) td=1m
vwindow mark_window 0 pwl(0 0 2m 0 2.001m 1 18m 1 18.001m 0 21.5m 0 21.501m 2 37.5m 2 37.501m 0) td=1m

.nodeset v(xdut.tap)=0.6 v(xdut.ref)=0.4 v(xdut.xdiv.hyst)=0.033

.control
set num_threads=1
tran 50u 39.5m 0 10u
set filetype=ascii
write supply.raw v(vstor) v(vdd) v(uv) v(ibias) v(xdut.tap) v(xdut.ref) v(mark_expect) v(mark_window)
linearize
write supply_nodes.raw
.endc
.end
