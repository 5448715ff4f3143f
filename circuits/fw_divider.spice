* fw_divider

.subckt fw_divider vstor vss vref tap ref uv

* Rtop, 36 units from vstor to tap
* every unit 0.35 um by 113 um (0.83 MOhm), 40 nA at 1.8 V and tap RC within budget
XRtop1 vstor top1 vss sky130_fd_pr__res_xhigh_po_0p35 l=113
XRtop2 top1 top2 vss sky130_fd_pr__res_xhigh_po_0p35 l=113
XRtop3 top2 top3 vss sky130_fd_pr__res_xhigh_po_0p35 l=113
XRtop4 top3 top4 vss sky130_fd_pr__res_xhigh_po_0p35 l=113
XRtop5 top4 top5 vss sky130_fd_pr__res_xhigh_po_0p35 l=113
XRtop6 top5 top6 vss sky130_fd_pr__res_xhigh_po_0p35 l=113
XRtop7 top6 top7 vss sky130_fd_pr__res_xhigh_po_0p35 l=113
XRtop8 top7 top8 vss sky130_fd_pr__res_xhigh_po_0p35 l=113
XRtop9 top8 top9 vss sky130_fd_pr__res_xhigh_po_0p35 l=113
XRtop10 top9 top10 vss sky130_fd_pr__res_xhigh_po_0p35 l=113
XRtop11 top10 top11 vss sky130_fd_pr__res_xhigh_po_0p35 l=113
XRtop12 top11 top12 vss sky130_fd_pr__res_xhigh_po_0p35 l=113
XRtop13 top12 top13 vss sky130_fd_pr__res_xhigh_po_0p35 l=113
XRtop14 top13 top14 vss sky130_fd_pr__res_xhigh_po_0p35 l=113
XRtop15 top14 top15 vss sky130_fd_pr__res_xhigh_po_0p35 l=113
XRtop16 top15 top16 vss sky130_fd_pr__res_xhigh_po_0p35 l=113
XRtop17 top16 top17 vss sky130_fd_pr__res_xhigh_po_0p35 l=113
XRtop18 top17 top18 vss sky130_fd_pr__res_xhigh_po_0p35 l=113
XRtop19 top18 top19 vss sky130_fd_pr__res_xhigh_po_0p35 l=113
XRtop20 top19 top20 vss sky130_fd_pr__res_xhigh_po_0p35 l=113
XRtop21 top20 top21 vss sky130_fd_pr__res_xhigh_po_0p35 l=113
XRtop22 top21 top22 vss sky130_fd_pr__res_xhigh_po_0p35 l=113
XRtop23 top22 top23 vss sky130_fd_pr__res_xhigh_po_0p35 l=113
XRtop24 top23 top24 vss sky130_fd_pr__res_xhigh_po_0p35 l=113
XRtop25 top24 top25 vss sky130_fd_pr__res_xhigh_po_0p35 l=113
XRtop26 top25 top26 vss sky130_fd_pr__res_xhigh_po_0p35 l=113
XRtop27 top26 top27 vss sky130_fd_pr__res_xhigh_po_0p35 l=113
XRtop28 top27 top28 vss sky130_fd_pr__res_xhigh_po_0p35 l=113
XRtop29 top28 top29 vss sky130_fd_pr__res_xhigh_po_0p35 l=113
XRtop30 top29 top30 vss sky130_fd_pr__res_xhigh_po_0p35 l=113
XRtop31 top30 top31 vss sky130_fd_pr__res_xhigh_po_0p35 l=113
XRtop32 top31 top32 vss sky130_fd_pr__res_xhigh_po_0p35 l=113
XRtop33 top32 top33 vss sky130_fd_pr__res_xhigh_po_0p35 l=113
XRtop34 top33 top34 vss sky130_fd_pr__res_xhigh_po_0p35 l=113
XRtop35 top34 top35 vss sky130_fd_pr__res_xhigh_po_0p35 l=113
XRtop36 top35 tap vss sky130_fd_pr__res_xhigh_po_0p35 l=113

* Rmid, 17 units from tap to hyst
XRmid1 tap mid1 vss sky130_fd_pr__res_xhigh_po_0p35 l=113
XRmid2 mid1 mid2 vss sky130_fd_pr__res_xhigh_po_0p35 l=113
XRmid3 mid2 mid3 vss sky130_fd_pr__res_xhigh_po_0p35 l=113
XRmid4 mid3 mid4 vss sky130_fd_pr__res_xhigh_po_0p35 l=113
XRmid5 mid4 mid5 vss sky130_fd_pr__res_xhigh_po_0p35 l=113
XRmid6 mid5 mid6 vss sky130_fd_pr__res_xhigh_po_0p35 l=113
XRmid7 mid6 mid7 vss sky130_fd_pr__res_xhigh_po_0p35 l=113
XRmid8 mid7 mid8 vss sky130_fd_pr__res_xhigh_po_0p35 l=113
XRmid9 mid8 mid9 vss sky130_fd_pr__res_xhigh_po_0p35 l=113
XRmid10 mid9 mid10 vss sky130_fd_pr__res_xhigh_po_0p35 l=113
XRmid11 mid10 mid11 vss sky130_fd_pr__res_xhigh_po_0p35 l=113
XRmid12 mid11 mid12 vss sky130_fd_pr__res_xhigh_po_0p35 l=113
XRmid13 mid12 mid13 vss sky130_fd_pr__res_xhigh_po_0p35 l=113
XRmid14 mid13 mid14 vss sky130_fd_pr__res_xhigh_po_0p35 l=113
XRmid15 mid14 mid15 vss sky130_fd_pr__res_xhigh_po_0p35 l=113
XRmid16 mid15 mid16 vss sky130_fd_pr__res_xhigh_po_0p35 l=113
XRmid17 mid16 hyst vss sky130_fd_pr__res_xhigh_po_0p35 l=113

* Rbot, one unit from hyst to vss
XRbot hyst vss vss sky130_fd_pr__res_xhigh_po_0p35 l=113

* Hysteresis switch
* 6/0.5 lvt, 20 kOhm on at ss 0 C 0.54 V, 45 pA off at ff 70 C
XMH hyst uv vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Rcomp, 12 units from vref to ref
* 12 units, equal to the tap impedance (36 in parallel with 18)
XRcomp1 vref comp1 vss sky130_fd_pr__res_xhigh_po_0p35 l=113
XRcomp2 comp1 comp2 vss sky130_fd_pr__res_xhigh_po_0p35 l=113
XRcomp3 comp2 comp3 vss sky130_fd_pr__res_xhigh_po_0p35 l=113
XRcomp4 comp3 comp4 vss sky130_fd_pr__res_xhigh_po_0p35 l=113
XRcomp5 comp4 comp5 vss sky130_fd_pr__res_xhigh_po_0p35 l=113
XRcomp6 comp5 comp6 vss sky130_fd_pr__res_xhigh_po_0p35 l=113
XRcomp7 comp6 comp7 vss sky130_fd_pr__res_xhigh_po_0p35 l=113
XRcomp8 comp7 comp8 vss sky130_fd_pr__res_xhigh_po_0p35 l=113
XRcomp9 comp8 comp9 vss sky130_fd_pr__res_xhigh_po_0p35 l=113
XRcomp10 comp9 comp10 vss sky130_fd_pr__res_xhigh_po_0p35 l=113
XRcomp11 comp10 comp11 vss sky130_fd_pr__res_xhigh_po_0p35 l=113
XRcomp12 comp11 ref vss sky130_fd_pr__res_xhigh_po_0p35 l=113

* Kick capacitor, uv to ref
* 5 by 5 um, a ref step well above the 16 mV of resistive hysteresis, decaying through Rcomp
XCkick ref uv sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.ends fw_divider
