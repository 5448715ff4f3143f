* frost_warden gain stage and output inverter
.include benches/frame.spice
.include circuits/fw_bias.spice
.include circuits/fw_preamp.spice
.include circuits/fw_gain.spice
.include circuits/fw_inverter.spice
.param vdd=0.6 vref=0.4 ibias=5n

* inverter of the first cut, nfet_01v8 M13 and 1 um long M14
.subckt first_inverter vdd vss in out
XM13 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM14 out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwire out vss 1f
.ends first_inverter

* gain stage with M11 at W/L 8, the width that left M10 short of headroom
.subckt gain_narrow vdd vss pre vb vref out
XM11 out pre vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM12s load_source vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=4 nf=3 ad=13.92 as=13.92 pd=97.16 ps=97.16
XM12 out vb load_source vref sky130_fd_pr__pfet_01v8_lvt w=71.25 l=4.75 nf=3 ad=13.775 as=13.775 pd=96.16 ps=96.16
.ends gain_narrow

* supply, and the bias pin loaded by a preamplifier with both inputs at the reference
vvdd vdd 0 {vdd}
xbias vdd 0 vref ibias fw_bias
xpre vdd 0 vref vref ibias pre_idle fw_preamp
cbias ibias 0 10f

* gain stage and inverter driven through 1 MOhm, uv loaded by the hysteresis switch
vpre pre_source 0 0.3
rpre pre_source pre 1meg
xgain vdd 0 pre ibias vref out fw_gain
xinv vdd 0 out uv fw_inverter
cpre pre 0 5f
cout out 0 3f
xmh 0 uv 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* each comparison chain gets its own bias, because an output edge couples into the high-impedance bias pin
xsink_first ibias_first sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_first vdd 0 vref ibias_first fw_bias
xpre_first vdd 0 vref vref ibias_first pre_first_idle fw_preamp
cbias_first ibias_first 0 10f
xsink_narrow ibias_narrow sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_narrow vdd 0 vref ibias_narrow fw_bias
xpre_narrow vdd 0 vref vref ibias_narrow pre_narrow_idle fw_preamp
cbias_narrow ibias_narrow 0 10f

* same chain with the first-cut inverter
rpre_first pre_source pre_first 1meg
xgain_first vdd 0 pre_first ibias_first vref out_first fw_gain
xinv_first vdd 0 out_first uv_first first_inverter
cpre_first pre_first 0 5f
cout_first out_first 0 3f
cuv_first uv_first 0 20f
xmh_first 0 uv_first 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* chain with the W/L 8 gain stage, for its threshold only
rpre_narrow pre_source pre_narrow 1meg
xgain_narrow vdd 0 pre_narrow ibias_narrow vref out_narrow gain_narrow
xinv_narrow vdd 0 out_narrow uv_narrow fw_inverter
cpre_narrow pre_narrow 0 5f
cout_narrow out_narrow 0 3f
cuv_narrow uv_narrow 0 20f

* inverters on their own supplies for leakage, input high (M14 off) and low (M13 off)
vleak vdd_leak 0 {vdd}
xleak_high vdd_leak 0 vdd_leak leak_high_out fw_inverter
vleak_low vdd_leak_low 0 {vdd}
xleak_low vdd_leak_low 0 0 leak_low_out fw_inverter
vleak_first vdd_leak_first 0 {vdd}
xleak_first vdd_leak_first 0 vdd_leak_first leak_first_out first_inverter

.control
set num_threads=1

* sweep pre for the threshold where out crosses half VDD
save v(vdd) v(out) v(pre) v(out_narrow) @m.xgain.xm12.msky130_fd_pr__pfet_01v8_lvt[id]
dc vpre 0.05 0.45 0.0005
let half = v(vdd)[0] / 2
meas dc threshold when v(out)=$&half fall=1
let m12_id = @m.xgain.xm12.msky130_fd_pr__pfet_01v8_lvt[id]
meas dc m12_amps find m12_id when v(out)=$&half fall=1
meas dc threshold_m11_wl8 when v(out_narrow)=$&half fall=1
let m10_headroom = v(vdd)[0] - threshold
let m10_headroom_m11_wl8 = v(vdd)[0] - threshold_m11_wl8
let m12_current = 1e9 * m12_amps
print threshold m10_headroom m10_headroom_m11_wl8 m12_current

* keep the levels as variables, because the transient plot does not see the sweep's vectors
let start = threshold + 0.1
let stop = threshold - 0.1
set threshold_level = $&threshold
set half_level = $&half
set start_level = $&start
set stop_level = $&stop

* ramp pre down and up through the threshold at 10 mV/us, after 1 ms of settling
alter @vpre[pwl] = [ 0 $start_level 1m $start_level 1.02m $stop_level 1.1m $stop_level 1.12m $start_level 1.2m $start_level ]
save v(vdd) v(pre) v(uv) v(pre_first) v(uv_first) i(vleak) i(vleak_low) i(vleak_first)
tran 0.1u 1.2m 0 0.1u
meas tran pre_falls when v(pre)=$threshold_level fall=1
meas tran uv_falls when v(uv)=$half_level fall=1
meas tran pre_rises when v(pre)=$threshold_level rise=1
meas tran uv_rises when v(uv)=$half_level rise=1
meas tran first_pre_falls when v(pre_first)=$threshold_level fall=1
meas tran first_uv_falls when v(uv_first)=$half_level fall=1
meas tran leak_high_amps find i(vleak) at=0.99m
meas tran leak_low_amps find i(vleak_low) at=0.99m
meas tran leak_first_amps find i(vleak_first) at=0.99m

* convert delays to us and leakages to nA
let uv_fall_delay = 1e6 * (uv_falls - pre_falls)
let uv_rise_delay = 1e6 * (uv_rises - pre_rises)
let first_cut_fall_delay = 1e6 * (first_uv_falls - first_pre_falls)
let leakage_m14_off = -1e9 * leak_high_amps
let leakage_m13_off = -1e9 * leak_low_amps
let first_cut_leakage_m14_off = -1e9 * leak_first_amps
print uv_fall_delay uv_rise_delay first_cut_fall_delay
print leakage_m14_off leakage_m13_off first_cut_leakage_m14_off
.endc
.end
