* frost-warden bulk-driven preamplifier

.subckt fw_preamp vdd vss tap ref vb pre

* Junctions count the drawn 0.29 um strips, shared between fingers, with the drain on the inner ones.

* shared limiter, six times M0s, holds the pair to about 1.25 times its balance current
XMs source vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=144 l=4 nf=6 ad=20.88 as=27.84 pd=145.74 ps=194.32

* input halves, 169 um2 each for offset, a side is three times M0
XM1a side1 vb source tap sky130_fd_pr__pfet_01v8_lvt w=35.6 l=4.75 nf=4 ad=5.162 as=7.743 pd=36.76 ps=55.14
XM1b side1 vb source tap sky130_fd_pr__pfet_01v8_lvt w=35.6 l=4.75 nf=4 ad=5.162 as=7.743 pd=36.76 ps=55.14
XM2a side2 vb source ref sky130_fd_pr__pfet_01v8_lvt w=35.6 l=4.75 nf=4 ad=5.162 as=7.743 pd=36.76 ps=55.14
XM2b side2 vb source ref sky130_fd_pr__pfet_01v8_lvt w=35.6 l=4.75 nf=4 ad=5.162 as=7.743 pd=36.76 ps=55.14

* diode loads, 72 um2 for offset, W/L 8 for M1 headroom
XM3 side1 side1 vss vss sky130_fd_pr__nfet_01v8 w=24 l=3 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16
XM5 side2 side2 vss vss sky130_fd_pr__nfet_01v8 w=24 l=3 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16

* cross-coupled pair, alpha 0.75
XM7 side2 side1 vss vss sky130_fd_pr__nfet_01v8 w=18 l=3 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16
XM8 side1 side2 vss vss sky130_fd_pr__nfet_01v8 w=18 l=3 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16

* output mirrors, beta 1.05, short to unload the side nodes
XM4 mirror side1 vss vss sky130_fd_pr__nfet_01v8 w=12.6 l=1.5 nf=2 ad=1.827 as=3.654 pd=13.18 ps=26.36
XM6 pre side2 vss vss sky130_fd_pr__nfet_01v8 w=12.6 l=1.5 nf=2 ad=1.827 as=3.654 pd=13.18 ps=26.36

* unity mirror, 100 um2 each for offset, W/L 4 for M4 headroom
* Each is drawn as two single-finger halves about a common centre, so no strip is shared.
XM9 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XM10 pre mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16

.ends fw_preamp
