* frost_warden model bench, pre and tap admittance at the balance point
.include header.spice
.include cells.spice
.include probe.spice
.include params.spice
.include frame.spice
.include input_string.spice

vvdd vdd 0 {vdd}
vtapin tap_source 0 dc {tap_balance} ac 0
xtap tap_source tap_string 0 input_string
vtapmeter tap_string tap 0
xref vref ref 0 input_string
xmh 0 uv 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
vpre pre 0 dc {v_threshold} ac 0
xdut vdd 0 tap ref vref ibias uv hold uvd pre fw_core_probe

.nodeset v(tap)={tap_balance} v(ref)={vref}

.control
set num_threads=1

* admittance of pre at the threshold
alter vpre acmag = 1
ac dec 10 1 1e6
let admittance = -i(vpre)
wrdata core_admittance.txt real(admittance) imag(admittance)

* tap input capacitance
alter vpre acmag = 0
alter vtapin acmag = 1
ac dec 10 1 1e3
let admittance = i(vtapmeter) / v(tap)
wrdata core_tap.txt real(admittance) imag(admittance)
.endc
.end
