* frost-warden bias diode

.subckt fw_bias vdd vss vref vb

* series device, one sixth of the pair limiter, triode at 5 nA
XM0s feed vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* W/L 2 keeps vb above 0.1 V at ss 0 C, same L as the pair
XM0 vb vb feed vref sky130_fd_pr__pfet_01v8_lvt w=15 l=7.5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58

.ends fw_bias
