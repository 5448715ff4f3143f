* Bench frame around frost_warden

* gear integration at tighter tolerances
* With the default trapezoidal rule and tolerances, the function bench at ss on the extracted leaves jumped to
* non-physical solutions in some mismatch samples, as the hold came back on a VDD return or at a uv edge (uv at
* 0.8 V over a VDD of 0.49 V, ibias at 2 to 9 V, a body node at -1.9 V). Gear alone, reltol 1e-4 alone, and the
* two together each left one or two such samples, and adding trtol 1 made the trip bench jump at tt. These
* options passed all five decks that had jumped: samples 1, 14, 22 and 28 of that run and the trip bench at tt.
.option method=gear reltol=1e-4 abstol=1e-15 vntol=1e-7

* reference through its source impedance
vvrefsrc vref_source 0 {vref}
rvref vref_source vref 100k

* bias sink, nfet_01v8 mirror whose diode takes ibias
vbench bench_rail 0 1.8
iref bench_rail sink_gate {ibias}
xsinkref sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink ibias sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output load
cuv uv 0 20f
