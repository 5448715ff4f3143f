* Falling ramps at 1 V/ms and 10 V/ms after power-up

* VSTOR from 1.8 V to 1.0 V at 1 V/ms, back up, then down again at 10 V/ms
* stimulus held 1 ms after power-up, past the power-up hold
rvstor vstor_source vstor 1k
vvdd vdd 0 pwl(0 0 50u {vdd})
vvstor vstor_source 0 pwl(0 1.8 1.5m 1.8 2.3m 1.0 2.6m 1.0 3.4m 1.8 4.6m 1.8 4.68m 1.0 5m 1.0)

* expected uv (0 low, 1 high, 0.25 free, 0.5 one edge) and windows (1 power-up, 2 and 3 the falling ramps)
vexpect mark_expect 0 pwl(0 0.25 1m 0.25 1.001m 0 1.5m 0 1.501m 0.5 2.45m 0.5 2.451m 1 2.6m 1 2.601m 0.5 4.3m 0.5 4.301m 0 4.6m 0 4.601m 0.5 5m 0.5)
vwindow mark_window 0 pwl(0 1 1m 1 1.001m 0 1.5m 0 1.501m 2 2.6m 2 2.601m 0 4.6m 0 4.601m 3 5m 3)
