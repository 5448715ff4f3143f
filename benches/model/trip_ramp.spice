* Falling 10 V/s ramp through the trip after power-up

* VSTOR from 1.40 V down to 1.27 V, then 10 V/s to 1.13 V
* stimulus held 1 ms after power-up, past the power-up hold
rvstor vstor_source vstor 1k
vvdd vdd 0 pwl(0 0 50u {vdd})
vvstor vstor_source 0 pwl(0 1.40 1.2m 1.40 1.33m 1.27 1.5m 1.27 15.5m 1.13 16m 1.13)

* expected uv (0 low, 1 high, 0.5 one edge, 0.25 free) and windows (1 power-up, 2 ramp)
vexpect mark_expect 0 pwl(0 0.25 1m 0.25 1.001m 0 1.5m 0 1.501m 0.5 15.5m 0.5 15.501m 1 16m 1)
vwindow mark_window 0 pwl(0 1 1m 1 1.001m 0 1.5m 0 1.501m 2 15.5m 2 15.501m 0 16m 0)
