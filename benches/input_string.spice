* Divider units as a source impedance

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
