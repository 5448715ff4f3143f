* frost_warden model bench, transistor delay at 1 V/ms and 10 V/ms
.include header.spice
.include cells.spice
.include frame.spice
.include anchor_ramps.spice

* monitor as its two blocks
xdiv vstor 0 vref tap ref uv fw_divider
xcore vdd 0 tap ref vref ibias uv hold uvd fw_core

.nodeset v(tap)=0.6 v(ref)=0.4 v(xdiv.hyst)=0.033

.control
set num_threads=1
tran 20u 5m 0 0.2u
set filetype=ascii
write monitor_anchors.raw v(vstor) v(vdd) v(uv) v(ibias) v(tap) v(ref) v(xdiv.hyst) v(mark_expect) v(mark_window)
.endc
.end
