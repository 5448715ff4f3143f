* frost_warden startup bench
.include benches/monitor.spice
.include circuits/frost_warden.spice
.param vdd=0.6 vref=0.4 ibias=5n

* supply shape and VSTOR, set again before each run
vshape shape 0 pwl(0 0 10u 0 11u 1)
evdd vdd 0 shape 0 {vdd}
vvstor vstor_source 0 pwl(0 1.8 1 1.8)

* expected uv and uvd (0 low, 1 high once VDD has passed the run's threshold, 0.25 free) and the window of the start-up time
vexpect mark_expect 0 pwl(0 0.25 1.5m 0.25 1.501m 0 2m 0)
vwindow mark_window 0 pwl(0 1 1 1)

* VDD from which uv must not read a good rail, set again before each run
vpowered mark_powered 0 pwl(0 0.5 1 0.5)

.nodeset v(xdut.tap)=0.6 v(xdut.ref)=0.4 v(xdut.xdiv.hyst)=0.033

.control
set num_threads=1
set filetype=ascii
set appendwrite

* power up in 1 us at VSTOR 1.8 V, uv ends low
tran 2u 2m 0 1u
write startup.raw v(vstor) v(vdd) v(uv) v(uvd) v(ibias) v(mark_expect) v(mark_window) v(mark_powered)
linearize
write startup_nodes.raw

* power up in 1 us at VSTOR 1.15 V and at 0 V
alter @vvstor[pwl] = [ 0 1.15 1 1.15 ]
alter @vexpect[pwl] = [ 0 1 1 1 ]
alter @vwindow[pwl] = [ 0 0 1 0 ]
tran 2u 2m 0 1u
write startup.raw v(vstor) v(vdd) v(uv) v(uvd) v(ibias) v(mark_expect) v(mark_window) v(mark_powered)
linearize
write startup_nodes.raw
alter @vvstor[pwl] = [ 0 0 1 0 ]
tran 2u 2m 0 1u
write startup.raw v(vstor) v(vdd) v(uv) v(uvd) v(ibias) v(mark_expect) v(mark_window) v(mark_powered)
linearize
write startup_nodes.raw

* 50 us VDD dropout at VSTOR 1.0 V, VDD falling in 200 us
alter @vvstor[pwl] = [ 0 1.0 1 1.0 ]
alter @vshape[pwl] = [ 0 0 10u 0 11u 1 1.5m 1 1.7m 0 1.75m 0 1.751m 1 ]
tran 2u 3.5m 0 1u
write startup.raw v(vstor) v(vdd) v(uv) v(uvd) v(ibias) v(mark_expect) v(mark_window) v(mark_powered)
linearize
write startup_nodes.raw

* VDD falling in 200 us, off for 0.4 ms at VSTOR 1.15 V, then back in 1 us
alter @vvstor[pwl] = [ 0 1.15 1 1.15 ]
alter @vshape[pwl] = [ 0 0 10u 0 11u 1 1.5m 1 1.7m 0 2.1m 0 2.101m 1 ]
tran 2u 4.1m 0 1u
write startup.raw v(vstor) v(vdd) v(uv) v(uvd) v(ibias) v(mark_expect) v(mark_window) v(mark_powered)
linearize
write startup_nodes.raw

* VDD falling in 200 us, off for 0.1 ms at VSTOR 1.0 V, then back in 50 us
alter @vvstor[pwl] = [ 0 1.0 1 1.0 ]
alter @vshape[pwl] = [ 0 0 10u 0 11u 1 1.5m 1 1.7m 0 1.8m 0 1.85m 1 ]
tran 2u 3.5m 0 1u
write startup.raw v(vstor) v(vdd) v(uv) v(uvd) v(ibias) v(mark_expect) v(mark_window) v(mark_powered)
linearize
write startup_nodes.raw

* 10 ms VDD ramp at VSTOR 1.35 V, uv ends low
alter @vvstor[pwl] = [ 0 1.35 1 1.35 ]
alter @vshape[pwl] = [ 0 0 10u 0 10.01m 1 ]
alter @vexpect[pwl] = [ 0 0.25 11.5m 0.25 11.501m 0 12m 0 ]
tran 10u 12m 0 5u
write startup.raw v(vstor) v(vdd) v(uv) v(uvd) v(ibias) v(mark_expect) v(mark_window) v(mark_powered)
linearize
write startup_nodes.raw

* 100 us VDD ramp at VSTOR 1.10 V, no good rail from 0.45 V
alter @vvstor[pwl] = [ 0 1.10 1 1.10 ]
alter @vshape[pwl] = [ 0 0 10u 0 110u 1 ]
alter @vexpect[pwl] = [ 0 1 1 1 ]
alter @vpowered[pwl] = [ 0 0.45 1 0.45 ]
tran 2u 2m 0 1u
write startup.raw v(vstor) v(vdd) v(uv) v(uvd) v(ibias) v(mark_expect) v(mark_window) v(mark_powered)
linearize
write startup_nodes.raw

* 100 us VDD ramp at VSTOR 1.19 V, below the trip at every corner, no good rail from 0.535 V
alter @vvstor[pwl] = [ 0 1.19 1 1.19 ]
alter @vpowered[pwl] = [ 0 0.535 1 0.535 ]
tran 2u 2m 0 1u
write startup.raw v(vstor) v(vdd) v(uv) v(uvd) v(ibias) v(mark_expect) v(mark_window) v(mark_powered)
linearize
write startup_nodes.raw

* 1 ms VDD ramp at VSTOR 1.10 V
alter @vvstor[pwl] = [ 0 1.10 1 1.10 ]
alter @vshape[pwl] = [ 0 0 10u 0 1.01m 1 ]
alter @vpowered[pwl] = [ 0 0.45 1 0.45 ]
tran 5u 3m 0 2u
write startup.raw v(vstor) v(vdd) v(uv) v(uvd) v(ibias) v(mark_expect) v(mark_window) v(mark_powered)
linearize
write startup_nodes.raw

* 10 ms VDD ramp at VSTOR 1.19 V
alter @vvstor[pwl] = [ 0 1.19 1 1.19 ]
alter @vshape[pwl] = [ 0 0 10u 0 10.01m 1 ]
alter @vpowered[pwl] = [ 0 0.535 1 0.535 ]
tran 10u 12m 0 5u
write startup.raw v(vstor) v(vdd) v(uv) v(uvd) v(ibias) v(mark_expect) v(mark_window) v(mark_powered)
linearize
write startup_nodes.raw

* 1 ms VDD dropout at VSTOR 1.19 V, VDD falling in 200 us and back in 1 us
alter @vshape[pwl] = [ 0 0 10u 0 11u 1 1.5m 1 1.7m 0 2.7m 0 2.701m 1 ]
tran 2u 4.5m 0 1u
write startup.raw v(vstor) v(vdd) v(uv) v(uvd) v(ibias) v(mark_expect) v(mark_window) v(mark_powered)
linearize
write startup_nodes.raw

* 1 us VDD dropout at VSTOR 1.10 V, VDD falling in 200 us as in the dropouts above, off for 1 us and back in 1 us
alter @vvstor[pwl] = [ 0 1.10 1 1.10 ]
alter @vshape[pwl] = [ 0 0 10u 0 11u 1 1.5m 1 1.7m 0 1.701m 0 1.702m 1 ]
alter @vpowered[pwl] = [ 0 0.45 1 0.45 ]
tran 2u 2.5m 0 1u
write startup.raw v(vstor) v(vdd) v(uv) v(uvd) v(ibias) v(mark_expect) v(mark_window) v(mark_powered)
linearize
write startup_nodes.raw
.endc
.end
