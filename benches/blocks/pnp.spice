* frost_warden input PNP substrate current
.include benches/frame.spice
.include circuits/fw_core.spice
.include circuits/fw_divider.spice
.param vdd=0.6 vref=0.4 ibias=5n

* monitor as its two blocks, so that the core's source node is reached by name
rvstor vstor_source vstor 1k
xdiv vstor 0 vref tap ref uv fw_divider
xcore vdd 0 tap ref vref ibias uv hold uvd fw_core

* vertical PNP of each input side, eight kit devices a side
* The count matches the source junction perimeter of the two halves (110 um against 13.6 um a device), because
* the kit's two PNP sizes scale their saturation current with emitter perimeter, not area.
xqt1 tap_substrate tap xcore.xpre.source sky130_fd_pr__pnp_05v5_W3p40L3p40
xqt2 tap_substrate tap xcore.xpre.source sky130_fd_pr__pnp_05v5_W3p40L3p40
xqt3 tap_substrate tap xcore.xpre.source sky130_fd_pr__pnp_05v5_W3p40L3p40
xqt4 tap_substrate tap xcore.xpre.source sky130_fd_pr__pnp_05v5_W3p40L3p40
xqt5 tap_substrate tap xcore.xpre.source sky130_fd_pr__pnp_05v5_W3p40L3p40
xqt6 tap_substrate tap xcore.xpre.source sky130_fd_pr__pnp_05v5_W3p40L3p40
xqt7 tap_substrate tap xcore.xpre.source sky130_fd_pr__pnp_05v5_W3p40L3p40
xqt8 tap_substrate tap xcore.xpre.source sky130_fd_pr__pnp_05v5_W3p40L3p40
xqr1 ref_substrate ref xcore.xpre.source sky130_fd_pr__pnp_05v5_W3p40L3p40
xqr2 ref_substrate ref xcore.xpre.source sky130_fd_pr__pnp_05v5_W3p40L3p40
xqr3 ref_substrate ref xcore.xpre.source sky130_fd_pr__pnp_05v5_W3p40L3p40
xqr4 ref_substrate ref xcore.xpre.source sky130_fd_pr__pnp_05v5_W3p40L3p40
xqr5 ref_substrate ref xcore.xpre.source sky130_fd_pr__pnp_05v5_W3p40L3p40
xqr6 ref_substrate ref xcore.xpre.source sky130_fd_pr__pnp_05v5_W3p40L3p40
xqr7 ref_substrate ref xcore.xpre.source sky130_fd_pr__pnp_05v5_W3p40L3p40
xqr8 ref_substrate ref xcore.xpre.source sky130_fd_pr__pnp_05v5_W3p40L3p40

* collector current probes at the substrate
vsubtap tap_substrate 0 0
vsubref ref_substrate 0 0

* VSTOR held at 1.8, 1.15, 0.8, 0.4 and 0 V, each reached from above
* stimulus held 1 ms after power-up, past the power-up hold
vvdd vdd 0 pwl(0 0 50u {vdd})
vvstor vstor_source 0 pwl(0 1.8 2m 1.8 2.65m 1.15 4.5m 1.15 4.85m 0.8 6.5m 0.8 6.9m 0.4 8.5m 0.4 8.9m 0 10.5m 0) td=1m

* expected uv and measure windows, each the last 0.5 ms of a state
vexpect mark_expect 0 pwl(0 0.25 0.5m 0.25 0.501m 0 2m 0 2.001m 0.5 3.5m 0.5 3.501m 1) td=1m
vwindow mark_window 0 pwl(0 0 1.5m 0 1.501m 1 2m 1 2.001m 0 4m 0 4.001m 2 4.5m 2 4.501m 0 6m 0 6.001m 3 6.5m 3 6.501m 0 8m 0 8.001m 4 8.5m 4 8.501m 0 10m 0 10.001m 5 10.5m 5) td=1m

.nodeset v(tap)=0.6 v(ref)=0.4 v(xdiv.hyst)=0.033

.control
set num_threads=1
tran 50u 11.5m 0 10u
set filetype=ascii
write pnp.raw v(vstor) v(vdd) v(uv) v(ibias) i(vvdd) i(vsubtap) i(vsubref) v(mark_expect) v(mark_window)
linearize
write pnp_nodes.raw
.endc
.end
