* frost_warden headroom bench
.include benches/monitor.spice
.include circuits/frost_warden.spice
.param vdd=0.6 vref=0.4 ibias=5n

* power-up at 1.8 V, then 10 V/s down through the trip
* stimulus held 1 ms after power-up, past the power-up hold
vvdd vdd 0 pwl(0 0 50u {vdd})
vvstor vstor_source 0 pwl(0 1.8 1m 1.8 1.52m 1.28 2m 1.28 18m 1.12 19m 1.12) td=1m

* expected uv and measure window
vexpect mark_expect 0 pwl(0 0.25 0.5m 0.25 0.501m 0 2m 0 2.001m 0.5 18m 0.5 18.001m 1) td=1m
vwindow mark_window 0 pwl(0 0 2m 0 2.001m 1 18m 1 18.001m 0) td=1m

.nodeset v(xdut.tap)=0.6 v(xdut.ref)=0.4 v(xdut.xdiv.hyst)=0.033

.control
set num_threads=1
tran 50u 20m 0 10u
set filetype=ascii
write headroom.raw v(vstor) v(vdd) v(uv) v(ibias) v(mark_expect) v(mark_window) v(xdut.xcore.xpre.source) v(xdut.xcore.xpre.side1) v(xdut.xcore.xpre.side2) v(xdut.xcore.xpre.mirror) v(xdut.xcore.pre) v(xdut.xcore.xgain.load_source) v(xdut.xcore.out)
linearize
write headroom_nodes.raw
.endc
.end
