* frost_warden alpha bench
.include benches/core_frame.spice
.include circuits/fw_core.spice
.param vdd=0.6 vref=0.4 ibias=5n

* power-up ramp in series with the supply, zeroed before the operating point
vvdd vdd_hold 0 {vdd}
vramp vdd vdd_hold pwl(0 {-vdd} 50u 0)

* both inputs at the reference, each through its own string
vtapin tap_source 0 {vref}
vrefin ref_source 0 {vref}
xtap tap_source tap 0 input_string
xref ref_source ref 0 input_string

* AC current into each side node in turn, so that the shared source node stays out of the reading
iside1 0 xdut.xpre.side1 dc 0 ac 0
iside2 0 xdut.xpre.side2 dc 0 ac 0

.nodeset v(tap)={vref} v(ref)={vref}

.control
set num_threads=1
set filetype=ascii

* settle from power-up and report the bias point
tran 10u 3m
let last = length(time) - 1
let vb = v(ibias)[last]
print vb

* operating point for the AC runs
alter @vramp[pwl] = [ 0 0 1 0 ]
op
write alpha_op.raw

* drive side 1, then side 2
alter @iside1[acmag]=1n
ac lin 1 1 1
let side1 = v(xdut.xpre.side1)
let side2 = v(xdut.xpre.side2)
write alpha_side1.raw side1 side2
alter @iside1[acmag]=0
alter @iside2[acmag]=1n
ac lin 1 1 1
let side1 = v(xdut.xpre.side1)
let side2 = v(xdut.xpre.side2)
write alpha_side2.raw side1 side2
.endc
.end
