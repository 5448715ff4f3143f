* frost-warden bias diode

.subckt fw_bias vdd vss vref vb

* series device, one sixth of the pair limiter, 24 um keeps it in triode at 5 nA at ss 0 C
XM0s feed vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* W/L 5 keeps vb above 0.125 V at ss 0 C, same L as the pair
XM0 vb vb feed vref sky130_fd_pr__pfet_01v8_lvt w=23.75 l=4.75 nf=1 ad=6.8875 as=6.8875 pd=48.08 ps=48.08

.ends fw_bias
