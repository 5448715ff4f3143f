* frost_warden function bench with input PNPs
.include benches/monitor.spice
.include circuits/frost_warden.spice

* vertical PNP of each input side, emitter at the source node, base at the well
xqm1 0 xdut.tap xdut.xcore.xpre.source sky130_fd_pr__pnp_05v5_W3p40L3p40
xqm2 0 xdut.ref xdut.xcore.xpre.source sky130_fd_pr__pnp_05v5_W3p40L3p40

.include benches/function_run.spice
.end
