* frost_warden load on the reference pin
.include benches/monitor.spice
.include circuits/frost_warden.spice
.param vdd=0.6 vref=0.4 ibias=5n

* power-up ramp in series with the supply, zeroed before the operating point
vvdd vdd_hold 0 {vdd}
vramp vdd vdd_hold pwl(0 {-vdd} 50u 0)

* VSTOR held at 1.8 V, uv low
vvstor vstor_source 0 1.8

.nodeset v(xdut.tap)=0.6 v(xdut.ref)=0.4 v(xdut.xdiv.hyst)=0.033

.control
set num_threads=1

* operating point, checked against the settled state
alter @vramp[pwl] = [ 0 0 1 0 ]
op
let tap_level = v(xdut.tap)
let uv_level = v(uv)
let vb = v(ibias)
let vref_current = 1e12 * (v(vref_source) - v(vref)) / 100k
print tap_level uv_level vb vref_current

* AC drive through the 100 kOhm source, then the pin admittance
alter @vvrefsrc[acmag] = 1
ac dec 1 100 1meg
let pin_current = (v(vref_source) - v(vref)) / 100k
let admittance = pin_current / v(vref)
let capacitance = 1e15 * imag(admittance) / (2 * pi * real(frequency))
let conductance = 1e9 * real(admittance)
let vref_cap_100hz = capacitance[0]
let vref_cap_1khz = capacitance[1]
let vref_cap_10khz = capacitance[2]
let vref_cap_100khz = capacitance[3]
let vref_cap_1mhz = capacitance[4]
let vref_conductance_1khz = conductance[1]
print vref_cap_100hz vref_cap_1khz vref_cap_10khz vref_cap_100khz vref_cap_1mhz vref_conductance_1khz
.endc
.end
