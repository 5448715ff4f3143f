* Falling ramp at one rate after power-up

* VSTOR at 1.8 V, moved to v_start, then down to v_stop at the rate under test
* stimulus held 1 ms after power-up, past the power-up hold
rvstor vstor_source vstor 1k
vvdd vdd 0 pwl(0 0 50u {vdd})
vvstor vstor_source 0 pwl(0 1.8 {t_fall-0.3m} 1.8 {t_fall-0.2m} {v_start} {t_fall} {v_start} {t_fall+(v_start-v_stop)/rate} {v_stop} {t_end} {v_stop})

* expected uv (0 low, 0.25 free, 0.5 one edge) and windows (1 power-up, 2 ramp)
vexpect mark_expect 0 pwl(0 0.25 1m 0.25 1.001m 0 {t_fall} 0 {t_fall+1u} 0.5 {t_end} 0.5)
vwindow mark_window 0 pwl(0 1 1m 1 1.001m 0 {t_fall} 0 {t_fall+1u} 2 {t_end} 2)
