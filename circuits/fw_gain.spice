* frost-warden gain stage

.subckt fw_gain vdd vss pre vb vref out

* Junctions count the drawn 0.29 um strips, shared between fingers, with the drain on the inner ones.

* lvt W/L 16, low threshold for M10 headroom, 4 um2 to unload pre
XM11 out pre vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* 3 x M0s in width, same L
XM12s load_source vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=4 nf=3 ad=13.92 as=13.92 pd=97.16 ps=97.16

* 3 x M0 in width, same L, 15 nA
XM12 out vb load_source vref sky130_fd_pr__pfet_01v8_lvt w=71.25 l=4.75 nf=3 ad=13.775 as=13.775 pd=96.16 ps=96.16

.ends fw_gain
