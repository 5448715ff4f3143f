* frost_warden supply ripple bench
.include benches/monitor.spice
.include circuits/frost_warden.spice
.param vdd=0.6 vref=0.4 ibias=5n

* power-up at 1.29 V, held 1 ms, then 10 V/s down from 1.228 V through the falling trip,
* a quick move to 1.22 V and 10 V/s up through the rising trip
* Power up above the rising trip: inside the hysteresis band uv would stay high.
vvdd vdd_ramp 0 pwl(0 0 50u {vdd})
vvstor vstor_ramp 0 pwl(0 1.29 1m 1.29 1.1m 1.228 5.1m 1.188 5.15m 1.22 5.2m 1.22 9.4m 1.262)

* square ripple, set again before each run
vvddripple vdd vdd_ramp pulse(-10m 10m 0 100n 100n 49.9u 100u)
vvstorripple vstor_source vstor_ramp pulse(0 0 0 100n 100n 49.9u 100u)

* half of the DC supply, against which uv edges are counted
vhalf half_supply 0 pwl(0 0 50u {vdd/2})

* expected uv (0 low, 1 high, 0.5 one edge, 0.25 free) and measure windows
* uv is left free for 0.8 ms, past the 524 us power-up hold at ss, 0 C
vexpect mark_expect 0 pwl(0 0.25 0.8m 0.25 0.801m 0 1.1m 0 1.101m 0.5 5.1m 0.5 5.101m 1 5.2m 1 5.201m 0.5 9.4m 0.5)
vwindow mark_window 0 pwl(0 0 1.1m 0 1.101m 1 5.1m 1 5.101m 0 5.2m 0 5.201m 2 9.4m 2)

.nodeset v(xdut.tap)=0.6 v(xdut.ref)=0.4 v(xdut.xdiv.hyst)=0.033

.control
set num_threads=1
set filetype=ascii
set appendwrite

* 20 mV p-p on VDD at 10 kHz
alter @vvddripple[pulse] = [ -10m 10m 0 100n 100n 49.9u 100u ]
tran 5u 9.4m 0 5u
write ripple.raw v(vstor) v(vdd) v(uv) v(ibias) v(half_supply) v(xdut.tap) v(xdut.ref) v(mark_expect) v(mark_window)
linearize
write ripple_nodes.raw

* 20 mV p-p on VDD at 100 kHz
alter @vvddripple[pulse] = [ -10m 10m 0 100n 100n 4.9u 10u ]
tran 5u 9.4m 0 500n
write ripple.raw v(vstor) v(vdd) v(uv) v(ibias) v(half_supply) v(xdut.tap) v(xdut.ref) v(mark_expect) v(mark_window)
linearize
write ripple_nodes.raw

* 20 mV p-p on VDD at 1 MHz
alter @vvddripple[pulse] = [ -10m 10m 0 50n 50n 450n 1u ]
tran 5u 9.4m 0 50n
write ripple.raw v(vstor) v(vdd) v(uv) v(ibias) v(half_supply) v(xdut.tap) v(xdut.ref) v(mark_expect) v(mark_window)
linearize
write ripple_nodes.raw

* 30 mV p-p on VSTOR at 10 kHz
alter @vvddripple[pulse] = [ 0 0 0 100n 100n 49.9u 100u ]
alter @vvstorripple[pulse] = [ -15m 15m 0 100n 100n 49.9u 100u ]
tran 5u 9.4m 0 5u
write ripple.raw v(vstor) v(vdd) v(uv) v(ibias) v(half_supply) v(xdut.tap) v(xdut.ref) v(mark_expect) v(mark_window)
linearize
write ripple_nodes.raw

* 30 mV p-p on VSTOR at 100 kHz
alter @vvstorripple[pulse] = [ -15m 15m 0 100n 100n 4.9u 10u ]
tran 5u 9.4m 0 500n
write ripple.raw v(vstor) v(vdd) v(uv) v(ibias) v(half_supply) v(xdut.tap) v(xdut.ref) v(mark_expect) v(mark_window)
linearize
write ripple_nodes.raw

* 30 mV p-p on VSTOR at 1 MHz
alter @vvstorripple[pulse] = [ -15m 15m 0 50n 50n 450n 1u ]
tran 5u 9.4m 0 50n
write ripple.raw v(vstor) v(vdd) v(uv) v(ibias) v(half_supply) v(xdut.tap) v(xdut.ref) v(mark_expect) v(mark_window)
linearize
write ripple_nodes.raw
.endc
.end
