* Tap ramp through the trip of the core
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
