* frost_warden model bench, transistor trip at 1 V/s and delay at 100 V/s
.include header.spice
.include cells.spice
.include frame.spice

* VSTOR down to 1.215 V, 1 V/s through the trip, back to 1.8 V, then 100 V/s down to 1.0 V
* stimulus held 1 ms after power-up, past the power-up hold
rvstor vstor_source vstor 1k
vvdd vdd 0 pwl(0 0 50u {vdd})
vvstor vstor_source 0 pwl(0 1.8 1.2m 1.8 1.785m 1.215 2m 1.215 32m 1.185 32.3m 1.185 32.915m 1.8 34m 1.8 42m 1.0 42.3m 1.0)

* expected uv (0 low, 1 high, 0.25 free, 0.5 one edge) and windows (1 power-up, 2 and 3 the falling ramps)
vexpect mark_expect 0 pwl(0 0.25 1m 0.25 1.001m 0 2m 0 2.001m 0.5 32m 0.5 32.001m 1 32.3m 1 32.301m 0.5 33.7m 0.5 33.701m 0 34m 0 34.001m 0.5 42.3m 0.5)
vwindow mark_window 0 pwl(0 1 1m 1 1.001m 0 2m 0 2.001m 2 32m 2 32.001m 0 34m 0 34.001m 3 42.3m 3)

* monitor as its two blocks
xdiv vstor 0 vref tap ref uv fw_divider
xcore vdd 0 tap ref vref ibias uv hold uvd fw_core

.nodeset v(tap)=0.6 v(ref)=0.4 v(xdiv.hyst)=0.033

.control
set num_threads=1
tran 20u 42.3m 0 2u
set filetype=ascii
write monitor_static.raw v(vstor) v(vdd) v(uv) v(ibias) v(tap) v(ref) v(xdiv.hyst) v(mark_expect) v(mark_window)
.endc
.end
