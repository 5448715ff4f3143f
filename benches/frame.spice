* Bench frame around frost_warden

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
