* frost_warden model bench, transistor trip
.include header.spice
.include cells.spice
.include frame.spice
.include trip_ramp.spice

* monitor as its three blocks
xdiv vstor 0 vref tap ref uv fw_divider
xcore vdd 0 tap ref vref ibias uv hold uvd fw_core
xdg vdd 0 vref ibias hold uv uvd fw_deglitch
cuvd uvd 0 20f

.nodeset v(tap)=0.45 v(ref)=0.4 v(xdiv.hyst)=0.026

.control
set num_threads=1
tran 20u 16m 0 10u
set filetype=ascii
write monitor_trip.raw v(vstor) v(vdd) v(uv) v(uvd) v(ibias) v(tap) v(ref) v(xdiv.hyst) v(mark_expect) v(mark_window)
.endc
.end
