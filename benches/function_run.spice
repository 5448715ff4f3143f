* Function stimulus and record
.param vdd=0.6 vref=0.4 ibias=5n

* power-up at VSTOR 1.8 V and at 1.0 V, then 1.8 V to 0 V and back at 1 V/ms
vvdd vdd 0 pwl(0 0 50u {vdd} 1.5m {vdd} 1.7m 0 1.8m 0 1.85m {vdd})
vvstor vstor_source 0 pwl(0 1.8 1.7m 1.8 1.75m 1.0 2.8m 1.0 3.6m 1.8 4.1m 1.8 5.9m 0 6.4m 0 8.2m 1.8 8.7m 1.8)

* expected uv, high from the moment VDD is back at VSTOR 1.0 V, and windows on the falling and the rising 1 V/ms ramps
* The free marks step to high in 1 ns, because a time point inside a slower step read as a one-edge window of one sample.
vexpect mark_expect 0 pwl(0 0.25 1m 0.25 1.001m 0 1.5m 0 1.501m 0.25 1.852m 0.25 1.852001m 1 2.8m 1 2.801m 0.5 3.6m 0.5 3.601m 0 4.1m 0 4.101m 0.5 5.9m 0.5 5.901m 1 6.4m 1 6.401m 0.5 8.2m 0.5 8.201m 0)
* expected uvd, low from 1.2 ms past the hold and the deglitch time, and low again before the falling ramp
vexpectd mark_uvd 0 pwl(0 0.25 1.2m 0.25 1.201m 0 1.5m 0 1.501m 0.25 1.852m 0.25 1.852001m 1 2.8m 1 2.801m 0.5 3.8m 0.5 3.801m 0 4.1m 0 4.101m 0.5 5.9m 0.5 5.901m 1 6.4m 1 6.401m 0.5 8.2m 0.5 8.201m 0)
vwindow mark_window 0 pwl(0 0 4.1m 0 4.101m 1 5.9m 1 5.901m 0 6.4m 0 6.401m 2 8.2m 2 8.201m 0)

.control
set num_threads=1
tran 20u 8.7m 0 5u
set filetype=ascii
write function.raw v(vstor) v(vdd) v(uv) v(uvd) v(ibias) v(mark_expect) v(mark_uvd) v(mark_window)
linearize
write function_nodes.raw
.endc
