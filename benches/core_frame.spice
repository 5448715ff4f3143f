* Comparator core in its bench frame
.include benches/frame.spice

* twelve divider units, the source impedance of tap and ref
.subckt input_string a b sub
xr1 a n1 sub sky130_fd_pr__res_xhigh_po_0p35 l=113
xr2 n1 n2 sub sky130_fd_pr__res_xhigh_po_0p35 l=113
xr3 n2 n3 sub sky130_fd_pr__res_xhigh_po_0p35 l=113
xr4 n3 n4 sub sky130_fd_pr__res_xhigh_po_0p35 l=113
xr5 n4 n5 sub sky130_fd_pr__res_xhigh_po_0p35 l=113
xr6 n5 n6 sub sky130_fd_pr__res_xhigh_po_0p35 l=113
xr7 n6 n7 sub sky130_fd_pr__res_xhigh_po_0p35 l=113
xr8 n7 n8 sub sky130_fd_pr__res_xhigh_po_0p35 l=113
xr9 n8 n9 sub sky130_fd_pr__res_xhigh_po_0p35 l=113
xr10 n9 n10 sub sky130_fd_pr__res_xhigh_po_0p35 l=113
xr11 n10 n11 sub sky130_fd_pr__res_xhigh_po_0p35 l=113
xr12 n11 b sub sky130_fd_pr__res_xhigh_po_0p35 l=113
.ends input_string

* hysteresis switch as the uv load
xmh 0 uv 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

xdut vdd 0 tap ref vref ibias uv fw_core
