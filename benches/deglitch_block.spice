* fw_deglitch block bench
.include circuits/fw_bias.spice
.include circuits/fw_inverter.spice
.param vdd=0.6 vref=0.4 ibias=5n

* supply, with the block's own current read in vdut
vvdd vdd 0 pwl(0 0 10u 0 11u {vdd})
vdut vdd dut_vdd 0

* reference through its source impedance
vvrefsrc vref_source 0 {vref}
rvref vref_source vref 100k

* bias diode fed by the nfet_01v8 mirror whose diode takes ibias
vbench bench_rail 0 1.8
iref bench_rail sink_gate {ibias}
xsinkref sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink vb sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias vdd 0 vref vb fw_bias

* hold released at 160 us, uv low through the hold, high from 600 us, low again from 1200 us
vhold hold_source 0 pwl(0 0 160u 0 161u {vdd})
vuv uv_source 0 pwl(0 {vdd} 600u {vdd} 601u 0 1200u 0 1201u {vdd})
xholddrive vdd 0 hold_source hold fw_inverter
xuvdrive vdd 0 uv_source uv fw_inverter

xdut dut_vdd 0 vref vb hold uv uvd fw_deglitch
cuvd uvd 0 20f

* expected uvd, high through the hold and for 60 us after each edge that starts a count
vexpect mark_expect 0 pwl(0 0.25 12u 0.25 12.001u 1 221u 1 221.001u 0.5 461u 0.5 461.001u 0
+ 660u 0 660.001u 0.5 900u 0.5 900.001u 1 1260u 1 1260.001u 0.5 1500u 0.5 1500.001u 0)

* windows: release, uv rise, uv fall, two settled windows with uv low, one with uv high
vwindow mark_window 0 pwl(0 0 150u 0 150.001u 1 470u 1 470.001u 0 520u 0 520.001u 4 595u 4 595.001u 2
+ 910u 2 910.001u 0 1100u 0 1100.001u 6 1190u 6 1190.001u 3 1510u 3 1510.001u 0 1700u 0 1700.001u 5 1795u 5 1795.001u 0)

.control
set num_threads=1

* cap the step at 0.1 us so that no step spans a uv or hold edge
tran 0.5u 1.8m 0 0.1u
let dg = v(xdut.dg)

* write the run and every node
set filetype=ascii
write deglitch_block.raw v(vdd) v(vb) v(hold) v(uv) v(uvd) dg i(vdut) v(mark_expect) v(mark_window)
linearize
write deglitch_block_nodes.raw
.endc
.end
