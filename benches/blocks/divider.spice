* frost_warden divider
.include benches/frame.spice
.include circuits/fw_divider.spice
.param vdd=0.6 vref=0.4 ibias=5n

* ramp VSTOR up from 0 V and hold it at 1.8 V, so that the string reaches its physical solution
vvstor vstor_source 0 pwl(0 0 0.5m 1.8)
rvstor vstor_source vstor 1k

* hold uv low, then at VDD from 1 ms
vuv uv 0 pwl(0 0 1m 0 1.01m {vdd})
xdiv vstor 0 vref tap ref uv fw_divider

.control
set num_threads=1
save v(vstor) v(tap) v(ref) v(vref) v(xdiv.hyst) v(xdiv.top18) i(vvstor)
tran 5u 2m 0 5u

* read the tap with the switch off and on, near the end of each state
meas tran vstor_off find v(vstor) at=0.95m
meas tran tap_off find v(tap) at=0.95m
meas tran ref_off find v(ref) at=0.95m
meas tran hyst_off find v(xdiv.hyst) at=0.95m
meas tran midpoint_off find v(xdiv.top18) at=0.95m
meas tran current_amps find i(vvstor) at=0.95m
meas tran vstor_on find v(vstor) at=1.95m
meas tran tap_on find v(tap) at=1.95m
meas tran ref_on find v(ref) at=1.95m
meas tran hyst_on find v(xdiv.hyst) at=1.95m

* find VSTOR where the tap meets ref, with uv low (falling trip) and high (rising trip)
let ratio_off = tap_off / vstor_off
let ratio_on = tap_on / vstor_on
let falling_trip = ref_off / ratio_off
let rising_trip = ref_on / ratio_on
let hysteresis = 1e3 * (rising_trip - falling_trip)
let divider_current = -1e9 * current_amps
let midpoint_share = midpoint_off / vstor_off
let hyst_on_mv = 1e3 * hyst_on
print ratio_off ratio_on falling_trip rising_trip hysteresis divider_current midpoint_share hyst_on_mv
.endc
.end
