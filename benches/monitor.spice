* Whole monitor in its bench frame
.include benches/frame.spice

* VSTOR through its source impedance
rvstor vstor_source vstor 1k

xdut vstor vdd 0 vref ibias uv frost_warden
