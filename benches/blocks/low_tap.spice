* frost_warden pair with the tap pulled low
.include benches/core_frame.spice
.include circuits/fw_core.spice
.param vdd=0.6 vref=0.4 ibias=5n

* power-up, ref at the reference through its string, tap pulled to 0 V through 10 MOhm
vvdd vdd 0 pwl(0 0 50u {vdd})
vrefin ref_source 0 {vref}
xref ref_source ref 0 input_string
rpull tap 0 10meg

.nodeset v(tap)=0.1 v(ref)={vref}

.control
set num_threads=1

* settle from power-up, then read the last point
save v(tap) v(vdd) v(xdut.pre) v(xdut.xpre.source)
+ @m.xdut.xpre.xm1a.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xpre.xm1b.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xpre.xm2a.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xpre.xm2b.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xpre.xms.msky130_fd_pr__pfet_01v8_lvt[id]
tran 10u 3m
let last = length(time) - 1

* read the channel currents (nA) and the M1 well current, which leaves only through the pull-down
let m1_channel = 1e9 * (@m.xdut.xpre.xm1a.msky130_fd_pr__pfet_01v8_lvt[id][last] + @m.xdut.xpre.xm1b.msky130_fd_pr__pfet_01v8_lvt[id][last])
let m2_channel = 1e9 * (@m.xdut.xpre.xm2a.msky130_fd_pr__pfet_01v8_lvt[id][last] + @m.xdut.xpre.xm2b.msky130_fd_pr__pfet_01v8_lvt[id][last])
let limiter_current = 1e9 * @m.xdut.xpre.xms.msky130_fd_pr__pfet_01v8_lvt[id][last]
let m1_junction = 1e9 * v(tap)[last] / 10e6
let tap_level = v(tap)[last]
let source_to_tap = v(xdut.xpre.source)[last] - v(tap)[last]
let pre_below_vdd = v(vdd)[last] - v(xdut.pre)[last]
print m1_channel m2_channel limiter_current m1_junction tap_level source_to_tap pre_below_vdd
.endc
.end
