* frost_warden function bench
.include benches/monitor.spice
.include circuits/frost_warden.spice
.include benches/function_run.spice

.nodeset v(xdut.tap)=0.6 v(xdut.ref)=0.4 v(xdut.xdiv.hyst)=0.033
.end
