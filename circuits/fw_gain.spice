* frost-warden gain stage

.subckt fw_gain vdd vss pre vb vref out

* lvt W/L 16, low threshold for M10 headroom, 4 um2 to unload pre
XM11 out pre vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* 3 x M0s in width, same L
XM12s load_source vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=4 nf=1 ad=20.88 as=20.88 pd=144.58 ps=144.58

* 3 x M0 in width, same L, 15 nA
XM12 out vb load_source vref sky130_fd_pr__pfet_01v8_lvt w=71.25 l=4.75 nf=1 ad=20.6625 as=20.6625 pd=143.08 ps=143.08

.ends fw_gain
