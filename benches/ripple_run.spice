* Ripple stimulus and record
.param vdd=0.6 vref=0.4 ibias=5n

* falling band from 1.5 ms, 10 V/s over twice the band, then the rising band
* Each one-edge span runs 0.25 ms past its band, so that it holds the uvd edge too.
.param t_fall={1.5m} t_span={band/5} t_up={t_fall+t_span+0.3m} t_end={t_up+t_span}

* DC supply, ripple added before each run
vvdd vdd_dc 0 pwl(0 0 50u {vdd})
vvddripple vdd vdd_dc pulse(0 0 0 1u 1u 1m 2m)

* VSTOR ramp, set by the control section to the trips of the first run
vvstor vstor_ramp 0 pwl(0 1.29 1.4m 1.29 1.5m 1.24 9.5m 1.16 9.6m 1.20 19.6m 1.30)
vvstorripple vstor_source vstor_ramp pulse(0 0 0 1u 1u 1m 2m)

* half of the DC supply, against which uv edges are counted
vhalf half_supply 0 pwl(0 0 50u {vdd/2})

* case values for the control section
vcaseperiod case_period 0 {ripple_period}
vcasevdd case_vdd 0 {ripple_vdd}
vcasevstor case_vstor 0 {ripple_vstor}
vcaseband case_band 0 {band}
vcasefall case_fall 0 {t_fall}
vcaseup case_up 0 {t_up}
vcaseend case_end 0 {t_end}

* expected uv and uvd (0 low, 1 high, 0.5 one edge, 0.25 free) and windows of the ripple run
* Both are left free for 1 ms, past the power-up hold and the deglitch time at ss, 0 C.
vexpect mark_expect 0 pwl(0 0.25 1m 0.25 1.001m 0 {t_fall} 0 {t_fall+1n} 0.5 {t_fall+t_span+0.25m} 0.5
+ {t_fall+t_span+0.25m+1n} 1 {t_up} 1 {t_up+1n} 0.5 {t_end+0.25m} 0.5 {t_end+0.25m+1n} 0 {t_end+0.3m} 0)
vwindow mark_window 0 pwl(0 0 {t_fall} 0 {t_fall+1n} 1 {t_fall+t_span+0.25m} 1 {t_fall+t_span+0.25m+1n} 0
+ {t_up} 0 {t_up+1n} 2 {t_end+0.25m} 2 {t_end+0.25m+1n} 0 {t_end+0.3m} 0)

.nodeset v(xdut.tap)=0.6 v(xdut.ref)=0.4 v(xdut.xdiv.hyst)=0.033

.control
set num_threads=1
set filetype=ascii
set appendwrite

* find the trips without ripple, 10 V/s down from 1.24 V and up from 1.20 V
tran 10u 19.6m 0 10u
meas tran found_falling find v(vstor) when v(uv)=v(half_supply) rise=1 from=1.5m
meas tran found_rising find v(vstor) when v(uv)=v(half_supply) fall=1 from=9.5m
let period = case_period[0]
let band = case_band[0]
let vdd_low = -case_vdd[0]/2
let vdd_high = case_vdd[0]/2
let vstor_low = -case_vstor[0]/2
let vstor_high = case_vstor[0]/2

* ripple edges of 100 ns, or a twentieth of the period, and a step of a twentieth
let edge = period/20
if edge > 100n
  let edge = 100n
end
let flat = period/2 - edge
let step = period/20
let start = 1.4m

* ramp over the band around each trip at the times of the marks, with a tail past the rising window
let t_fall = case_fall[0]
let t_up = case_up[0]
let t_end = case_end[0]
let t_down = t_fall + t_end - t_up
let t_tail = t_end + 20u
let t_stop = t_end + 0.3m
let fall_high = found_falling + band
let fall_low = found_falling - band
let rise_low = found_rising - band
let rise_high = found_rising + band
let tail = rise_high + 0.02
alter @vvstor[pwl] = [ 0 1.29 1.4m 1.29 $&t_fall $&fall_high $&t_down $&fall_low $&t_up $&rise_low $&t_end $&rise_high $&t_tail $&tail ]
alter @vvddripple[pulse] = [ $&vdd_low $&vdd_high $&start $&edge $&edge $&flat $&period ]
alter @vvstorripple[pulse] = [ $&vstor_low $&vstor_high $&start $&edge $&edge $&flat $&period ]

* ripple run
tran 10u $&t_stop 0 $&step
write ripple.raw v(vstor) v(vstor_ramp) v(vdd) v(uv) v(uvd) v(ibias) v(half_supply) v(xdut.tap) v(xdut.ref) v(mark_expect) v(mark_window)
linearize
write ripple_nodes.raw
.endc
