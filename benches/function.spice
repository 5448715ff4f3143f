* frost_warden function bench
.include benches/monitor.spice
.include circuits/frost_warden.spice
.include benches/function_run.spice
.end
