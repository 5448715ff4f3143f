* frost_warden function bench with input PNPs
.include benches/frame.spice
.include circuits/fw_core.spice
.include circuits/fw_divider.spice
.include circuits/fw_deglitch.spice
.include benches/function_run.spice

* monitor as its three blocks
* The core is a direct instance here, so that its inner source node is reached on the extracted netlist too.
rvstor vstor_source vstor 1k
xdiv vstor 0 vref tap ref uv fw_divider
xcore vdd 0 tap ref vref ibias uv hold uvd fw_core
xdg vdd 0 vref ibias hold uv uvd fw_deglitch
cuvd uvd 0 20f

* vertical PNP of each input side, emitter at the source node, base at the well
* Eight devices a side match the emitter perimeter of the pair halves' source junctions.
xqt1 0 tap xcore.xpre.source sky130_fd_pr__pnp_05v5_W3p40L3p40
xqt2 0 tap xcore.xpre.source sky130_fd_pr__pnp_05v5_W3p40L3p40
xqt3 0 tap xcore.xpre.source sky130_fd_pr__pnp_05v5_W3p40L3p40
xqt4 0 tap xcore.xpre.source sky130_fd_pr__pnp_05v5_W3p40L3p40
xqt5 0 tap xcore.xpre.source sky130_fd_pr__pnp_05v5_W3p40L3p40
xqt6 0 tap xcore.xpre.source sky130_fd_pr__pnp_05v5_W3p40L3p40
xqt7 0 tap xcore.xpre.source sky130_fd_pr__pnp_05v5_W3p40L3p40
xqt8 0 tap xcore.xpre.source sky130_fd_pr__pnp_05v5_W3p40L3p40
xqr1 0 ref xcore.xpre.source sky130_fd_pr__pnp_05v5_W3p40L3p40
xqr2 0 ref xcore.xpre.source sky130_fd_pr__pnp_05v5_W3p40L3p40
xqr3 0 ref xcore.xpre.source sky130_fd_pr__pnp_05v5_W3p40L3p40
xqr4 0 ref xcore.xpre.source sky130_fd_pr__pnp_05v5_W3p40L3p40
xqr5 0 ref xcore.xpre.source sky130_fd_pr__pnp_05v5_W3p40L3p40
xqr6 0 ref xcore.xpre.source sky130_fd_pr__pnp_05v5_W3p40L3p40
xqr7 0 ref xcore.xpre.source sky130_fd_pr__pnp_05v5_W3p40L3p40
xqr8 0 ref xcore.xpre.source sky130_fd_pr__pnp_05v5_W3p40L3p40

.nodeset v(tap)=0.6 v(ref)=0.4 v(xdiv.hyst)=0.033
.end
