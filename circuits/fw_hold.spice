* frost-warden power-up hold

.subckt fw_hold vdd vss vb out uv hold

* timer charge, vb-biased, a few nA
XMc timer vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=12 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58

* timer capacitor, 0.5 pF for a hold of 520 us at ss 0 C
XCt timer vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* dropout discharge, an off PMOS from the timer to vdd
* It turns on once vdd falls below the timer, and it has no drain-source voltage once the timer has reached vdd, so it leaks nothing while powered.
XMd timer vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* hold inverter, standard NMOS for a high threshold, so that a timer left partly charged still holds
XMip hold timer vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMin hold timer vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gain-stage output clamp, sinks far more than M12 at 0.54 V
XMh out hold vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* uv pull-up while the timer is low
* The output inverter alone lets uv lag a 1 us VDD ramp at ss 0 C, so this device drives uv up with VDD.
XMu uv timer vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends fw_hold
