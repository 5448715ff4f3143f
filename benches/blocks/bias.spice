* frost_warden bias and pair operating point
.include benches/core_frame.spice
.include circuits/fw_core.spice
.param vdd=0.6 vref=0.4 ibias=5n

* bias diode with M0 at W/L 1, the width that failed when slow and cold
.subckt bias_narrow vdd vref vb
XM0s feed vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM0 vb vb feed vref sky130_fd_pr__pfet_01v8_lvt w=7.5 l=7.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
.ends bias_narrow
xnarrow vdd vref vb_narrow bias_narrow
xsink_narrow vb_narrow sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cvb_narrow vb_narrow 0 15f

* power-up, both inputs at the reference, each through its own string
vvdd vdd 0 pwl(0 0 50u {vdd})
vtapin tap_source 0 {vref}
vrefin ref_source 0 {vref}
xtap tap_source tap 0 input_string
xref ref_source ref 0 input_string

.nodeset v(tap)={vref} v(ref)={vref}

.control
set num_threads=1

* settle from power-up, then read the last point
save v(ibias) v(vb_narrow) v(vdd) v(xdut.xpre.source)
+ @m.xdut.xpre.xm1a.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xpre.xm1b.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xpre.xm2a.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xpre.xm2b.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xpre.xm1a.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xdut.xpre.xm1a.msky130_fd_pr__pfet_01v8_lvt[gmbs]
+ @m.xdut.xpre.xm3.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xpre.xm5.msky130_fd_pr__nfet_01v8[gm]
+ @m.xdut.xpre.xm7.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xpre.xm8.msky130_fd_pr__nfet_01v8[gm]
tran 10u 3m
let last = length(time) - 1

* read vb, the pair current a side (nA) and gmb/gm of M1a
let vb = v(ibias)[last]
let pair_current = 1e9 * (@m.xdut.xpre.xm1a.msky130_fd_pr__pfet_01v8_lvt[id][last] + @m.xdut.xpre.xm1b.msky130_fd_pr__pfet_01v8_lvt[id][last])
let pair_current_side2 = 1e9 * (@m.xdut.xpre.xm2a.msky130_fd_pr__pfet_01v8_lvt[id][last] + @m.xdut.xpre.xm2b.msky130_fd_pr__pfet_01v8_lvt[id][last])
let gmb_over_gm = @m.xdut.xpre.xm1a.msky130_fd_pr__pfet_01v8_lvt[gmbs][last] / @m.xdut.xpre.xm1a.msky130_fd_pr__pfet_01v8_lvt[gm][last]
let vb_m0_wl1 = v(vb_narrow)[last]
let limiter_drop = v(vdd)[last] - v(xdut.xpre.source)[last]

* compare the cross-coupled pair with the diode loads
let gm7_over_gm5 = @m.xdut.xpre.xm7.msky130_fd_pr__nfet_01v8[gm][last] / @m.xdut.xpre.xm5.msky130_fd_pr__nfet_01v8[gm][last]
let gm8_over_gm3 = @m.xdut.xpre.xm8.msky130_fd_pr__nfet_01v8[gm][last] / @m.xdut.xpre.xm3.msky130_fd_pr__nfet_01v8[gm][last]
print vb vb_m0_wl1 pair_current pair_current_side2 gmb_over_gm limiter_drop gm7_over_gm5 gm8_over_gm3
.endc
.end
