* frost_warden model bench, model trip
.control
pre_osdi model.osdi
.endc
.include header.spice
.include frame.spice
.include model_card.spice
.include trip_ramp.spice

* deglitched output load
cuvd uvd 0 20f

nmodel vstor vdd 0 vref ibias uv uvd fw_model

.control
set num_threads=1
tran 20u 16m 0 10u
set filetype=ascii
write model_trip.raw v(vstor) v(vdd) v(uv) v(uvd) v(ibias) v(mark_expect) v(mark_window)
.endc
.end
