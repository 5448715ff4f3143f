* frost_warden ripple bench, 20 mV p-p square ripple at 100 kHz on VDD
.include benches/monitor.spice
.include circuits/frost_warden.spice

* ripple p-p on each supply, period, half-width of the ramp band
.param ripple_vdd=20m ripple_vstor=0 ripple_period=10u band=3m
.include benches/ripple_run.spice
.end
