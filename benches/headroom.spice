* frost_warden headroom bench
.include benches/core_frame.spice
.include circuits/fw_core.spice
.param vdd=0.6 vref=0.4 ibias=5n

* tap falls 5 V/s from 40 mV above ref to 40 mV below, ref held at vref
* stimulus held 1 ms after power-up, past the power-up hold
vvdd vdd 0 pwl(0 0 50u {vdd})
vtapin tap_source 0 pwl(0 {vref+0.04} 2m {vref+0.04} 18m {vref-0.04} 19m {vref-0.04}) td=1m
xtap tap_source tap 0 input_string
xref vref ref 0 input_string

* expected uv and measure window
vexpect mark_expect 0 pwl(0 0.25 0.5m 0.25 0.501m 0 2m 0 2.001m 0.5 18m 0.5 18.001m 1) td=1m
vwindow mark_window 0 pwl(0 0 2m 0 2.001m 1 18m 1 18.001m 0) td=1m

.nodeset v(tap)={vref+0.04} v(ref)={vref}

.control
set num_threads=1
tran 50u 20m 0 10u
set filetype=ascii

* name the inner nets, which an extracted core spells differently
let pair_source = v(xdut.xpre.source)
let side1 = v(xdut.xpre.side1)
let side2 = v(xdut.xpre.side2)
let mirror = v(xdut.xpre.mirror)
let pre = v(xdut.pre)
let load_source = v(xdut.xgain.load_source)
let gain_out = v(xdut.out)
write headroom.raw v(vdd) v(uv) v(ibias) v(mark_expect) v(mark_window) pair_source side1 side2 mirror pre load_source gain_out
linearize
write headroom_nodes.raw
.endc
.end
