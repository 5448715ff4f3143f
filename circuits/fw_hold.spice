* frost-warden power-up hold

.subckt fw_hold vdd vss vb out uv hold uvd

* Junctions count the drawn 0.29 um strips, shared between fingers, with the drain on the inner ones.

* replica of the pair branch, 0.72 nA at tt, a vb copy into an NMOS diode four times denser than M3,
* so that it runs out of drain-source voltage at a higher VDD than the pair does
* The replica's currents are twice those of its first sizing, and Mdiode and Mmirror half as long, because its
* nodes settled so slowly at ss 0 C that the hold released after 1.0 ms in one mismatch sample of the function bench.
XMcopy replica_side vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMload replica_side replica_side vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* replica of the output mirror, M4 copied at half the side current into a PMOS diode 1.6 times denser than M9
XMsink replica_mirror replica_side vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=7 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdiode replica_mirror replica_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* replica_mirror gate capacitor to vss
* The gates of Mdiode and Mmirror couple replica_mirror to vdd, and a falling vdd took it to -0.13 V.
* This NMOS, in accumulation below 0 V, holds it above -0.1 V; 3 by 3, not 5 by 5, since Mdiode and Mmirror shrank.
XMhold_down vss replica_mirror vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* reference copy, 0.36 nA at tt, with full headroom into a low-threshold diode
XMref replica_full vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfull replica_full replica_full vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=3.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ready rises once the replica's mirror current, half its side current, beats Mtrip's 0.22 of the reference
* current, that is once the replica carries 22% of its full current.
* Mtrip is L 16, not 8 (44%): at L 8 mismatch held ready low for good in one sample of 30 at tt and at ss,
* so that the hold never let go.
* A fast vdd ramp can raise it before the replica has settled, which only starts the count at full vdd.
XMmirror ready replica_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtrip ready replica_full vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ready gate capacitor to vss
* Mmirror and the gate of Mwp couple ready to vdd, and at fs 27 C a falling vdd took it to -0.10 V.
XMready_down vss ready vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* waiting, high until ready, a narrow PMOS for its leakage at ff 70 C
XMwp waiting ready vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMwn waiting ready vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* timer charge, vb-biased, for a count of about 150 us at tt once ready
XMc timer vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=6 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58

* timer capacitor
XCt timer vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* timer reset while waiting, W/L 4 against Mc while vb is still settling
XMr timer waiting vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dropout discharge, an off PMOS from the timer to vdd
* It turns on once vdd falls below the timer, and it has no drain-source voltage once the timer has reached vdd, so it leaks nothing while powered.
XMd timer vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* hold inverter, standard NMOS for a high threshold, so that a timer left partly charged still holds
* Mip is wide so that hold rises early on a VDD return after a short dropout, when the timer still holds
* about 0.15 V and gives it only VDD less that of gate drive; at W 2 uv reached 0.9 VDD 3 us after VDD was back
* at ss 0 C on the extracted macro, at W 16 as VDD arrives. Off, it leaks into a hold that Min holds low.
XMip hold timer vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMin hold timer vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* released, low while holding, a weak PMOS for a low threshold
XMbp released hold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbn released hold vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold-down capacitor on released
* The gate of Mu couples released up with vdd on a 1 us ramp, while hold is still too low to pull it down,
* so 12 by 12 um to vss keeps released near vss and Mu on through the ramp.
XCb released vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* gain-stage output clamp, sinks far more than M12 at 0.54 V
XMh out hold vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* uv pull-up while holding, drives uv up with a 1 us vdd ramp at ss 0 C
* L 0.5: at L 1, once Muf shared released, uv read 0.25 V at VDD 0.503 V on that ramp. Off, it leaks into a uv
* that the output inverter holds low.
XMu uv released vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* uvd pull-up while holding, as Mu for uv, for the deglitch timer's output
* The timer's own force acts through its trigger, which lagged a 1 us VDD ramp at ss 0 C, so that uvd read
* about 0.11 V at VDD 0.5 V; this device on released, which Cb holds low, keeps uvd above half VDD through the ramp.
* L 0.5: at L 1 uvd still read 0.18 V at VDD 0.5 V. Off, it leaks into a uvd that the timer's inverter holds low.
XMuf uvd released vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

.ends fw_hold
