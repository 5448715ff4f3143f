* frost_warden model bench, divider block
.include header.spice
.include cells.spice
.include params.spice

* VSTOR through 1 kOhm, vref through 100 kOhm, uv driven
vvstor vstor_source 0 dc 1.2 ac 1
rvstor vstor_source vstor 1k
vvrefsrc vref_source 0 {vref}
rvref vref_source vref 100k
vuv uv 0 0
xdiv vstor 0 vref tap ref uv fw_divider

* core inputs as the tap and ref load
ctapload tap 0 {c_core_tap}
crefload ref 0 {c_core_tap}

.nodeset v(tap)=0.4 v(ref)=0.4 v(xdiv.hyst)=0.022

.control
set num_threads=1

* ratio and current with MH off
op
let vstor_now = v(vstor)
let tap_now = v(tap)
let hyst_now = v(xdiv.hyst)
let current_now = -i(vvstor)
echo "divider_good $&vstor_now $&tap_now $&hyst_now $&current_now"

* ratio with MH on
alter vuv dc = $&supply
op
let vstor_now = v(vstor)
let tap_now = v(tap)
let hyst_now = v(xdiv.hyst)
let current_now = -i(vvstor)
echo "divider_uv $&vstor_now $&tap_now $&hyst_now $&current_now"

* tap against the MH gate
dc vuv 0 $&supply 2m
let ratio = v(tap) / v(vstor)
wrdata divider_switch.txt ratio

* tap response with MH off, core load on tap
alter vuv dc = 0
ac dec 10 1 1e6
let response = v(tap) / v(vstor)
wrdata divider_ac.txt real(response) imag(response)
.endc
.end
