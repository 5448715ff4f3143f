* frost_warden model bench, model on one falling ramp
.control
pre_osdi model.osdi
.endc
.include header.spice
.include frame.spice
.include model_card.spice
.include params.spice
.include sweep_ramp.spice

nmodel vstor vdd 0 vref ibias uv uvd fw_model

.control
set num_threads=1
tran $&t_step $&t_end 0 $&t_step
set filetype=ascii
write model_ramp.raw v(vstor) v(vdd) v(uv) v(ibias) v(mark_expect) v(mark_window)
.endc
.end
