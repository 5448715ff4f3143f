* frost-warden bias diode

.subckt fw_bias vdd vss vref vb

* series device, one sixth of the pair limiter, triode at 5 nA
XM0s feed vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* W/L 5 keeps vb above 0.125 V at ss 0 C, same L as the pair
XM0 vb vb feed vref sky130_fd_pr__pfet_01v8_lvt w=23.75 l=4.75 nf=1 ad=6.8875 as=6.8875 pd=48.08 ps=48.08

* wire load, goes when the core is drawn
Cvb vb vss 5f

.ends fw_bias
