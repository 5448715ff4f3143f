* frost_warden model bench, deglitch block
.include header.spice
.include cells.spice
.include frame.spice

* supply, and the bias diode as M0 and M0s on the frame's 5 nA sink
vvdd vdd 0 pwl(0 0 10u 0 11u {vdd})
xbiasseries feed ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xbiasdiode ibias ibias feed vref sky130_fd_pr__pfet_01v8_lvt w=23.75 l=4.75 nf=1 ad=6.8875 as=6.8875 pd=48.08 ps=48.08

* hold released at 160 us, uv low through the hold, high from 600 us to 1200 us, each through a kit inverter
vhold hold_source 0 pwl(0 0 160u 0 161u {vdd})
vuv uv_source 0 pwl(0 {vdd} 600u {vdd} 601u 0 1200u 0 1201u {vdd})
xholdn hold hold_source 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdp hold hold_source vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xuvn uv uv_source 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xuvp uv uv_source vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* deglitched output load
cuvd uvd 0 20f

xdg vdd 0 vref ibias hold uv uvd fw_deglitch

.control
set num_threads=1
tran 0.5u 1.8m 0 0.1u
let dg = v(xdg.dg)
set filetype=ascii
write deglitch_block.raw v(vdd) v(ibias) v(hold) v(uv) v(uvd) dg
.endc
.end
