* frost-warden output inverter

.subckt fw_inverter vdd vss in out

* lvt, low trip point so uv falls in time at ss 0 C
XM13 out in vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* L 2, leakage when fast and hot
XM14 out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends fw_inverter
