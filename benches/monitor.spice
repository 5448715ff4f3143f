* Whole monitor in its bench frame
.include benches/frame.spice

* VSTOR through its source impedance
rvstor vstor_source vstor 1k

* deglitched output load
cuvd uvd 0 20f

xdut vstor vdd 0 vref ibias uv uvd frost_warden
