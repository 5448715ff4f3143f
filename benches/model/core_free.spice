* frost_warden model bench, core with pre free
.include header.spice
.include cells.spice
.include probe.spice
.include params.spice
.include frame.spice
.include input_string.spice

vvdd vdd 0 {vdd}
vtapin tap_source 0 {vref+0.2}
xtap tap_source tap 0 input_string
xref vref ref 0 input_string
xmh 0 uv 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdut vdd 0 tap ref vref ibias uv hold uvd pre fw_core_probe

.nodeset v(tap)={vref+0.2} v(ref)={vref}

.control
set num_threads=1

* tap well above ref, VSTOR near 1.8 V
op
let supply_now = -i(vvdd)
let ibias_now = v(ibias)
let pre_now = v(pre)
let uv_now = v(uv)
let tap_now = v(tap)
let ref_now = v(ref)
echo "free_high $&supply_now $&ibias_now $&pre_now $&uv_now $&tap_now $&ref_now"

* tap at 0 V, VSTOR at 0 V
alter vtapin dc = 0
op
let supply_now = -i(vvdd)
let ibias_now = v(ibias)
let pre_now = v(pre)
let uv_now = v(uv)
let tap_now = v(tap)
let ref_now = v(ref)
echo "free_low $&supply_now $&ibias_now $&pre_now $&uv_now $&tap_now $&ref_now"

* bias pin at twice the bias current
alter vtapin dc = $&tap_high
alter iref dc = $&bias_double
op
let ibias_now = v(ibias)
echo "free_bias_double $&ibias_now"
.endc
.end
