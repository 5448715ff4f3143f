* Comparator core in its bench frame
.include benches/frame.spice
.include benches/input_string.spice

* hysteresis switch as the uv load
xmh 0 uv 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

xdut vdd 0 tap ref vref ibias uv hold uvd fw_core
