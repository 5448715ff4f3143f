* Bench frame around frost_warden

* gear integration at a tenfold tighter relative tolerance
* With the default trapezoidal rule, some mismatch samples of the function bench at ss on the extracted macro jumped
* to a non-physical solution as the hold came back on a VDD return (uv at 0.8 V over a VDD of 0.49 V, ibias at 2
* to 9 V). Gear alone left two of 30, reltol 1e-4 alone one of two; both together cleared both.
.option method=gear reltol=1e-4 trtol=1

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
