* frost-warden gain stage

.subckt fw_gain vdd vss pre vb vref out

* W/L 16, low gate voltage keeps M10 saturated
XM11 out pre vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* 3 x M0s in width, same L
XM12s load_source vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=4 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58

* 3 x M0 in width, same L, 15 nA
XM12 out vb load_source vref sky130_fd_pr__pfet_01v8_lvt w=45 l=7.5 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58

.ends fw_gain
