* frost_warden current bench
.include benches/monitor.spice
.include circuits/frost_warden.spice
.param vdd=0.6 vref=0.4 ibias=5n

* VSTOR held at 1.8, 1.30, 1.15, 0.8, 0.4 and 0 V, each reached from above
* stimulus held 1 ms after power-up, past the power-up hold
vvdd vdd 0 pwl(0 0 50u {vdd})
vvstor vstor_source 0 pwl(0 1.8 2m 1.8 2.5m 1.30 4.5m 1.30 4.65m 1.15 6.5m 1.15 6.85m 0.8 8.5m 0.8 8.9m 0.4 10.5m 0.4 10.9m 0 12.5m 0) td=1m

* expected uv and measure windows, each the last 0.5 ms of a state
vexpect mark_expect 0 pwl(0 0.25 0.5m 0.25 0.501m 0 4.5m 0 4.501m 0.5 5.5m 0.5 5.501m 1) td=1m
vwindow mark_window 0 pwl(0 0 1.5m 0 1.501m 1 2m 1 2.001m 0 4m 0 4.001m 2 4.5m 2 4.501m 0 6m 0 6.001m 3 6.5m 3 6.501m 0 8m 0 8.001m 4 8.5m 4 8.501m 0 10m 0 10.001m 5 10.5m 5 10.501m 0 12m 0 12.001m 6 12.5m 6) td=1m

.nodeset v(xdut.tap)=0.6 v(xdut.ref)=0.4 v(xdut.xdiv.hyst)=0.033

.control
set num_threads=1
tran 50u 13.5m 0 10u
set filetype=ascii
write current.raw v(vstor) v(vdd) v(uv) v(ibias) i(vvdd) i(vvstor) v(mark_expect) v(mark_window)
linearize
write current_nodes.raw
.endc
.end
