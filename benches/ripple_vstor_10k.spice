* frost_warden ripple bench, 30 mV p-p square ripple at 10 kHz on VSTOR
.include benches/monitor.spice
.include circuits/frost_warden.spice

* ripple p-p on each supply, period, half-width of the ramp band
.param ripple_vdd=0 ripple_vstor=30m ripple_period=100u band=18m
.include benches/ripple_run.spice
.end
