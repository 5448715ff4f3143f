* frost_warden divider ratio bench
.include circuits/fw_divider.spice
.param vdd=0.6 vref=0.4 ibias=5n

* reference through its source impedance
vvrefsrc vref_source 0 {vref}
rvref vref_source vref 100k

* ramp vstor to 1.8 V through 1 kOhm
vvstor vstor_source 0 pwl(0 0 0.5m 1.8)
rvstor vstor_source vstor 1k

* uv low, then at vdd from 1 ms, through the output resistance of the driving inverter
vuv uv_source 0 pwl(0 0 1m 0 1.01m {vdd})
ruv uv_source uv 20k
cuv uv 0 20f

* comparator inputs as their n-well capacitance, since the pair is bulk-driven
ctap tap 0 50f
cref ref 0 50f

xdiv vstor 0 vref tap ref uv fw_divider

* reading windows near the end of each uv state
vmark mark_window 0 pwl(0 0 0.8m 0 0.801m 1 0.95m 1 0.951m 0 1.8m 0 1.801m 2 1.95m 2 1.951m 0)

.control
set num_threads=1
set filetype=ascii
tran 5u 2m 0 5u
write divider_ratio.raw v(vstor) v(tap) v(ref) v(vref) v(uv) v(mark_window)
.endc
.end
