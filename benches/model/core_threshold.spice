* frost_warden model bench, gain-stage threshold on pre
.include header.spice
.include cells.spice
.include probe.spice
.include params.spice
.include frame.spice
.include input_string.spice

vvdd vdd 0 {vdd}
xtap vref tap 0 input_string
xref vref ref 0 input_string
xmh 0 uv 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
vpre pre 0 0.1
xdut vdd 0 tap ref vref ibias uv hold uvd pre fw_core_probe

.nodeset v(tap)={vref} v(ref)={vref}

.control
set num_threads=1

* uv against a held pre
dc vpre 0.02 $&pre_top 1m
wrdata core_threshold.txt v(uv) v(ibias) v(tap) v(ref)
.endc
.end
