* frost_warden model bench, core on a falling tap ramp
.include header.spice
.include cells.spice
.include probe.spice
.include params.spice
.include frame.spice
.include input_string.spice

* tap from 0.2 V above vref down at a third of 1 V/ms, as VSTOR falling from 1.8 V
* stimulus held 1 ms after power-up, past the power-up hold
vvdd vdd 0 pwl(0 0 50u {vdd})
vtapin tap_source 0 pwl(0 {vref+0.2} 1.5m {vref+0.2} {1.5m+0.3/slope} {vref-0.1} {2m+0.3/slope} {vref-0.1})
xtap tap_source tap 0 input_string
xref vref ref 0 input_string
xmh 0 uv 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdut vdd 0 tap ref vref ibias uv hold uvd pre fw_core_probe

* expected uv (0 low, 0.25 free, 0.5 one edge) and windows (1 power-up, 2 ramp)
vexpect mark_expect 0 pwl(0 0.25 1m 0.25 1.001m 0 1.5m 0 1.501m 0.5 {2m+0.3/slope} 0.5)
vwindow mark_window 0 pwl(0 1 1m 1 1.001m 0 1.5m 0 1.501m 2 {2m+0.3/slope} 2)

.nodeset v(tap)={vref+0.2} v(ref)={vref}

.control
set num_threads=1
tran 20u $&t_end 0 0.2u
set filetype=ascii
write core_ramp.raw v(tap) v(ref) v(pre) v(vdd) v(uv) v(ibias) v(mark_expect) v(mark_window)
.endc
.end
