* frost-warden deglitch timer

.subckt fw_deglitch vdd vss vref vb hold uv uvd

* Deglitch time T = C x dV / I, by hand. C is the MIM of 185 um2 at 1.79, 2.04 and 2.31 fF/um2
* (cap low, typical, high) plus about 45 fF of junctions on dg. I is one stack of four M0s and M0 copies
* (op run on the schematic bias diode). Rising dV = VH, falling dV = VDD - VL, the trigger thresholds.
*
*   corner          C (fF)  I (nA)  VH (V)  VL (V)  rise (us)  fall (us)
*   tt 27 C 0.60      423    1.32    0.38    0.21     122        125
*   ss 0 C 0.54       472    1.25    0.38    0.27     144        102
*   ff 70 C 0.66      377    1.32    0.36    0.13     103        151
*   fs 70 C 0.66      423    2.12    0.40    0.19      80         94
*
* fs is short because vb sits 30 mV under VDD there, so M0 runs out of saturation and every saturated copy
* carries 1.6 times its share. The block bench reads 6 to 41 us more than this table, because the inner
* nodes of the pull-up stack share their charge with dg at each edge and the trigger gates load dg.
*
* The table is for the first sizing, 13.6 um square. In the monitor with its leaves extracted, the falling time
* read 195.7 us at ff against the 200 us limit, so the MIM is 13.1 um square: 7% less C, all times 7% shorter.

* uv and hold inverters, lvt, L 2 PMOS for leakage when fast and hot
XMvn uv_n uv vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMvp uv_n uv vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhn hold_n hold vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhp hold_n hold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pull-up switch, on while uv is high
* Muc pulls up_feed to vss while uv is low, so Mu2 then has its gate VDD above its source and passes no
* leakage into the stack. Both switches drop under 2 mV at 1.25 nA at ss 0 C, which keeps the copy within 5%.
XMu1 up_feed uv_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMuc up_feed uv_n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMu2 up_top uv_n up_feed vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pull-up, four exact copies of M0s and M0 in series, a quarter of the bias current
XMup1s up1 vb up_top vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMup1 up2 vb up1 vref sky130_fd_pr__pfet_01v8_lvt w=23.75 l=4.75 nf=1 ad=6.8875 as=6.8875 pd=48.08 ps=48.08
XMup2s up3 vb up2 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMup2 up4 vb up3 vref sky130_fd_pr__pfet_01v8_lvt w=23.75 l=4.75 nf=1 ad=6.8875 as=6.8875 pd=48.08 ps=48.08
XMup3s up5 vb up4 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMup3 up6 vb up5 vref sky130_fd_pr__pfet_01v8_lvt w=23.75 l=4.75 nf=1 ad=6.8875 as=6.8875 pd=48.08 ps=48.08
XMup4s up7 vb up6 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMup4 dg vb up7 vref sky130_fd_pr__pfet_01v8_lvt w=23.75 l=4.75 nf=1 ad=6.8875 as=6.8875 pd=48.08 ps=48.08

* sink diode feed, a second stack of four copies, always on
XMdn1s dn1 vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMdn1 dn2 vb dn1 vref sky130_fd_pr__pfet_01v8_lvt w=23.75 l=4.75 nf=1 ad=6.8875 as=6.8875 pd=48.08 ps=48.08
XMdn2s dn3 vb dn2 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMdn2 dn4 vb dn3 vref sky130_fd_pr__pfet_01v8_lvt w=23.75 l=4.75 nf=1 ad=6.8875 as=6.8875 pd=48.08 ps=48.08
XMdn3s dn5 vb dn4 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMdn3 dn6 vb dn5 vref sky130_fd_pr__pfet_01v8_lvt w=23.75 l=4.75 nf=1 ad=6.8875 as=6.8875 pd=48.08 ps=48.08
XMdn4s dn7 vb dn6 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMdn4 mirror vb dn7 vref sky130_fd_pr__pfet_01v8_lvt w=23.75 l=4.75 nf=1 ad=6.8875 as=6.8875 pd=48.08 ps=48.08

* sink mirror, lvt W/L 1, so the diode sits at 0.26 to 0.31 V and the feed stays saturated at ss 0 C
XMnd mirror mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMns sink_drain mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sink switches, off during the hold and while uv is high
XMsh sink_mid hold_n sink_drain vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsu dg uv_n sink_mid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sink_mid gate capacitor to vss
* Both switch gates fall together when the hold takes over on a VDD return, and they pulled the floating sink_mid
* to -0.125 V at ss on the extracted macro. 6 um2 of gate here holds it closer to vss; L 3 also sets the pin spacing in the drawn row.
XMsm vss sink_mid vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* integrating capacitor
* The bottom plate is on vss, so that a VDD dropout with dg low leaves dg at ground. With it on vdd, dg went
* to -0.37 V on a dropout at ss. The preset lifts dg to VDD during the hold, while Mf holds uvd high.
XCdg dg vss sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1

* preset to VDD during the hold
* Mpc pulls preset_mid to vss outside the hold, as Muc does for the pull-up. Mp2 is narrow and long, so the
* 0.17 nA that it draws out of dg at fs 70 C while dg is still at VDD barely speeds the fall.
XMp1 preset_mid hold_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpc preset_mid hold_n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp2 dg hold_n preset_mid vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Leakage into dg with uv low, at ff and fs, 70 C, against a sink of 1.46 and 2.22 nA. The only PMOS on dg
* are Mp2 and XMup4, and each has its far side held at vss, so neither conducts into a low dg. The NMOS on dg
* leak pA. The settled current through Msu, which equals everything that reaches dg, reads 8.5 pA at ff and
* 8.8 pA at fs on the block bench, under 1% of the sink.

* trigger, NMOS inputs referred to vss with a copy-stack load
* VL is where Mt1 and Mt2 in series sink the load current. VH is where Mt1 pulls trigger_mid down against Mtf,
* about halfway between VL and VDD, so 20 mV of ripple moves it by 10 mV against a hysteresis of 0.11 V or more.
XMt1 trigger_mid dg vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt2 trigger dg trigger_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* a quarter of Mt1's W/L, for VH near 0.38 V
XMtf vdd trigger trigger_mid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trigger load, a third stack of four copies
XMld1s ld1 vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMld1 ld2 vb ld1 vref sky130_fd_pr__pfet_01v8_lvt w=23.75 l=4.75 nf=1 ad=6.8875 as=6.8875 pd=48.08 ps=48.08
XMld2s ld3 vb ld2 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMld2 ld4 vb ld3 vref sky130_fd_pr__pfet_01v8_lvt w=23.75 l=4.75 nf=1 ad=6.8875 as=6.8875 pd=48.08 ps=48.08
XMld3s ld5 vb ld4 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMld3 ld6 vb ld5 vref sky130_fd_pr__pfet_01v8_lvt w=23.75 l=4.75 nf=1 ad=6.8875 as=6.8875 pd=48.08 ps=48.08
XMld4s ld7 vb ld6 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMld4 trigger vb ld7 vref sky130_fd_pr__pfet_01v8_lvt w=23.75 l=4.75 nf=1 ad=6.8875 as=6.8875 pd=48.08 ps=48.08

* uvd force during the hold, full drive on the nanoamp trigger node
XMf trigger hold vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output inverter
XMon uvd trigger vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* L 0.5, not 2 as in fw_inverter: with L 2 uvd lagged a 1 us VDD ramp at ss 0 C by 0.23 us
XMop uvd trigger vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends fw_deglitch
