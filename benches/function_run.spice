* Function stimulus and record
.param vdd=0.6 vref=0.4 ibias=5n

* power-up at VSTOR 1.8 V and at 1.0 V, then 1.8 V to 0 V and back at 1 V/ms
vvdd vdd 0 pwl(0 0 50u {vdd} 3m {vdd} 3.2m 0 3.3m 0 3.35m {vdd})
vvstor vstor_source 0 pwl(0 1.8 3.2m 1.8 3.25m 1.0 6.3m 1.0 7.1m 1.8 7.6m 1.8 9.4m 0 9.9m 0 11.7m 1.8 12.2m 1.8)

* expected uv, and windows on the falling and the rising 1 V/ms ramps
vexpect mark_expect 0 pwl(0 0.25 2.5m 0.25 2.501m 0 3m 0 3.001m 0.25 5.8m 0.25 5.801m 1 6.3m 1 6.301m 0.5 7.1m 0.5 7.101m 0 7.6m 0 7.601m 0.5 9.4m 0.5 9.401m 1 9.9m 1 9.901m 0.5 11.7m 0.5 11.701m 0)
vwindow mark_window 0 pwl(0 0 7.6m 0 7.601m 1 9.4m 1 9.401m 0 9.9m 0 9.901m 2 11.7m 2 11.701m 0)

.nodeset v(xdut.tap)=0.6 v(xdut.ref)=0.4 v(xdut.xdiv.hyst)=0.033

.control
set num_threads=1
tran 20u 12.2m 0 5u
set filetype=ascii
write function.raw v(vstor) v(vdd) v(uv) v(ibias) v(xdut.tap) v(xdut.ref) v(mark_expect) v(mark_window)
linearize
write function_nodes.raw
.endc
