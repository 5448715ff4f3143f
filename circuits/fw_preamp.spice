* frost-warden bulk-driven preamplifier

.subckt fw_preamp vdd vss tap ref vb pre

* shared limiter, six times M0s, holds the pair to about 1.25 times its balance current
XMs source vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=144 l=4 nf=1 ad=41.76 as=41.76 pd=288.58 ps=288.58

* input halves, 169 um2 each for offset, a side is three times M0
XM1a side1 vb source tap sky130_fd_pr__pfet_01v8_lvt w=35.6 l=4.75 nf=1 ad=10.324 as=10.324 pd=71.78 ps=71.78
XM1b side1 vb source tap sky130_fd_pr__pfet_01v8_lvt w=35.6 l=4.75 nf=1 ad=10.324 as=10.324 pd=71.78 ps=71.78
XM2a side2 vb source ref sky130_fd_pr__pfet_01v8_lvt w=35.6 l=4.75 nf=1 ad=10.324 as=10.324 pd=71.78 ps=71.78
XM2b side2 vb source ref sky130_fd_pr__pfet_01v8_lvt w=35.6 l=4.75 nf=1 ad=10.324 as=10.324 pd=71.78 ps=71.78

* diode loads, 72 um2 for offset, W/L 8 for M1 headroom
XM3 side1 side1 vss vss sky130_fd_pr__nfet_01v8 w=24 l=3 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM5 side2 side2 vss vss sky130_fd_pr__nfet_01v8 w=24 l=3 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* cross-coupled pair, alpha 0.75
XM7 side2 side1 vss vss sky130_fd_pr__nfet_01v8 w=18 l=3 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
XM8 side1 side2 vss vss sky130_fd_pr__nfet_01v8 w=18 l=3 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58

* output mirrors, beta 1.05, short to unload the side nodes
XM4 mirror side1 vss vss sky130_fd_pr__nfet_01v8 w=12.6 l=1.5 nf=1 ad=3.654 as=3.654 pd=25.78 ps=25.78
XM6 pre side2 vss vss sky130_fd_pr__nfet_01v8 w=12.6 l=1.5 nf=1 ad=3.654 as=3.654 pd=25.78 ps=25.78

* unity mirror, 100 um2 each for offset, W/L 4 for M4 headroom
XM9 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM10 pre mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends fw_preamp
