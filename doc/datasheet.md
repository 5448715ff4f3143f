# frost-warden under-voltage monitor

frost-warden watches the storage rail VSTOR of an energy-harvesting power-management chip and asserts `uv` when VSTOR falls below 1.20 V. It releases `uv` about 48 mV higher. A second output, `uvd`, follows `uv` only once `uv` has been at its new level for the deglitch time, net of the time it was back at the old one, so that a load enable ignores short dips. The deglitch time is 130 to 190 us at the three corners of the specification. The falling time grows with VDD, and at 0.66 V with ss transistors it exceeds 200 us. It runs from the always-on 0.6 V domain (0.54 to 0.66 V, 0 to 70 C) on SKY130 and draws about 34 nA from VDD at tt while VSTOR is high.

A resistive divider makes a one-third tap of VSTOR, and a comparator compares the tap with the 0.4 V reference that you supply on `vref`. The comparator input is a bulk-driven PMOS pair whose two sources are fed through one series device Ms, with a partial positive-feedback load. When `uv` rises, MH shorts the bottom unit of the divider, which lowers the tap ratio and sets the hysteresis. A power-up hold keeps `uv` and `uvd` high until a replica of the comparator's tightest branch conducts and a timer has then run out.

```
                 fw_divider                                  fw_core
 vstor -- Rtop 36u --+-- tap ----------------------> tap -+
                     Rmid 17u                             |  fw_bias --vb--> fw_preamp --pre--> fw_gain --out--> fw_inverter --+--> uv
                     +-- hyst -- MH drain                 |   (M0)          (Ms, M1..M10)      (M11, M12)  |    (M13, M14)     |
                     Rbot 1u     MH gate <-- uv ----------+                                  fw_hold ------+-------------------+
                     vss         MH source -- vss         |                  (replica, timer, Mh, Mu, Muf)  |                   |
 vref --+-- Rcomp 12u -- ref ----------------------> ref -+  (M2 wells)                          hold |         uvd |                   |
        +------------------------------------------> vref-+  (M0 and M12 wells)                       v             |                   v
 ibias <- 5 nA ------------------------------------> ibias+  (M0 gate and drain)                fw_deglitch (dg on 0.35 pF, copy  ------+--> uvd
                                                                                                  stacks of M0, NMOS trigger)
```

The unit `u` is one res_xhigh_po resistor, 0.35 um by 113 um (833 kOhm at tt).

| Port | Direction | Range | Description |
|---|---|---|---|
| vstor | input | 0 to 1.8 V | monitored rail, top of the divider |
| vdd | supply | 0.54 to 0.66 V | always-on domain |
| vss | ground | 0 V | substrate and ground |
| vref | input | 0.4 V | reference, to the M0 and M12 wells and through Rcomp to the M2 wells |
| ibias | input | 5 nA drawn out of the pin, pin at 0.1 V or more | bias current, the pin is the M0 gate and drain |
| uv | output | vdd domain, CMOS | high while VSTOR is below the trip. The delay figures hold with 20 fF. The delay grows with the load, so buffer `uv` next to the macro |
| uvd | output | vdd domain, CMOS | `uv` deglitched: rises once `uv` has been high for the deglitch time, net of the time it was low, and falls likewise; high during the power-up hold |

## Electrical characteristics

Min and max are taken over the three corners of the specification: tt at 27 C and 0.60 V, ss at 0 C and 0.54 V with high resistors and capacitors, and ff at 70 C and 0.66 V with low ones. Typ is the tt figure. Every bench drives VSTOR through 1 kOhm, `vref` through 100 kOhm and `ibias` from an nfet_01v8 mirror, and loads `uv` and `uvd` with 20 fF each. "Sign-off run" is `signoff run signoff/frost_warden.toml` on commit 0264daf, whose circuits, benches and layout this datasheet's commit keeps. It simulates the extracted comparator core (`fw_core`), the extracted divider (`fw_divider`, with MH and the kick capacitor) and the extracted deglitch timer (`fw_deglitch`), all with capacitance only ("extracted leaves").

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Run and netlist |
|---|---|---|---|---|---|---|---|
| Falling trip | VSTOR falling at 10 V/s, untrimmed, no mismatch | 1.1928 | 1.2000 | 1.2099 | V | 1.17 to 1.23 | sign-off run, extracted leaves |
| Rising trip | VSTOR rising at 10 V/s | 1.2407 | 1.2486 | 1.2588 | V | | sign-off run, extracted leaves |
| Hysteresis | rising less falling trip | 48.0 | 48.6 | 49.0 | mV | 30 to 60 | sign-off run, extracted leaves |
| Trip shift across VDD | VDD 0.54 and 0.66 V at each corner | 1.99 | 2.54 | 4.06 | mV | at most 6 | sign-off run, extracted leaves |
| Offset sigma at the comparator input | 30 samples at tt | | 3.01 | | mV | at most 4 | sign-off run, extracted core and divider |
| Offset sigma at the comparator input | 30 samples each at ss and ff | 2.85 | | 3.13 | mV | | `make offset-corners` for commit 17b5948, extracted core, not run again |
| Delay | VSTOR falling at 1 V/ms, static trip to `uv` at half VDD | 31.9 | 37.4 | 42.5 | us | at most 50 | sign-off run, extracted leaves |
| Delay | VSTOR falling at 100 V/s from 1.8 V | 48.1 | 56.9 | 63.3 | us | | `make delay-sweep` on commit 2753657, extracted core |
| Deglitch time, `uv` rising to `uvd` rising | 1 V/ms ramp, each edge at half VDD | 128.1 | 139.5 | 169.2 | us | 80 to 200 | sign-off run, extracted leaves |
| Deglitch time, `uv` falling to `uvd` falling | 1 V/ms ramp, each edge at half VDD | 166.8 | 183.4 | 187.0 | us | 80 to 200 | sign-off run, extracted leaves |
| VDD current | VSTOR 1.8 V | 30.0 | 34.3 | 192.8 | nA | | sign-off run, extracted leaves |
| VDD current | largest of VSTOR 1.8, 1.30, 1.15, 0.8, 0.4 and 0 V | 79.6 | 82.1 | 199.3 | nA | at most 120 at tt | sign-off run, extracted leaves |
| Divider current | VSTOR 1.8 V, `uv` low | 34.8 | 40.0 | 47.1 | nA | at most 60 | sign-off run, extracted divider |
| Power-up hold | VSTOR 1.8 V, `vref` and the `ibias` sink up before VDD rises, VDD passing 0.5 V to `uv` falling | 9.7 | 172 | 578 | us | | sign-off run, extracted leaves |
| Lowest VDD from which `uv` is valid | highest VDD at which `uv` read a good rail in the 13 startup runs | 0.005 | 0.266 | 0.395 | V | | sign-off run, extracted leaves |
| `ibias` pin voltage | 5 nA, monitor at its trip | 0.148 | 0.354 | 0.589 | V | at least 0.1 | sign-off run (headroom bench), extracted leaves |
| `vref` pin current, out of the pin | VSTOR held from 1.8 to 0 V | -1.5 | 14.6 | 2463 | pA | | sign-off run (current bench records), extracted leaves |
| `vref` pin capacitance | 1 kHz, VSTOR 1.8 V, without the deglitch timer | 1.90 | 1.92 | 1.92 | pF | | `vref_load` block deck, schematic |
| Alpha | comparator core at balance | 0.720 | 0.734 | 0.734 | | at most 0.8 at tt, below 0.9 | sign-off run, extracted leaves |
| Least saturated drain-source voltage | monitor at its trip | 0.124 | 0.225 | 0.225 | V | at least 0.1 | sign-off run (headroom bench), extracted leaves |
| Input-PNP collector current, tap side | VSTOR 0 V, estimate | 0.044 | 1.53 | 14.6 | nA | | `pnp` block deck, schematic |
| Model falling trip | 10 V/s, model fitted at the corner | 1.1936 | 1.2007 | 1.2098 | V | 1.17 to 1.23 | sign-off run, model fitted on the extracted leaves |
| Model against transistors, falling trip | 10 V/s, same run | 0.10 | 0.72 | 0.83 | mV | at most 5 | sign-off run, model and extracted leaves |
| Model against transistors, deglitch time | 10 V/s, same run | 2.0 | 3.7 | 3.7 | % | at most 10 | sign-off run, model and extracted leaves |

The whole monitor powers up and trips both ways at every corner, under mismatch in all 90 samples, with eight of the kit's vertical PNPs at each input source, and through the 13 start-up cases with both outputs (sign-off run, extracted leaves). At VDD 0.5 V it works at tt and ff but not at ss, 0 C. There, `uv` reaches 0.9 VDD 2.86 us after VDD is back from a 0.1 ms dropout, against 2 us. That row is a stretch target.

The VDD current at ff, 70 C with `uv` low (192.8 nA at VSTOR 1.8 V) is mostly the leakage of the hold's wide low-threshold pull-ups Mu and Muf and of its inverter PMOS Mip. Their width is what keeps `uv` and `uvd` up on a 1 us VDD ramp at ss, 0 C. Before the hold repair this figure was 49.1 nA. The specification bounds the current at tt only.

`make datasheet-plots` writes the plots below and the figures they show, in `data/signoff_figures.csv`, from the folder of the last sign-off run.

ngspice drops the temperature coefficient of res_xhigh_po, so the divider current is simulated without it. Counted by hand from the kit's coefficients, the worst divider current is 53.2 nA (low resistors, 70 C, `uv` high).

## Trip and hysteresis

`uv` rises when VSTOR falls through the falling trip and falls again when VSTOR rises through the rising trip. With `uv` low the tap is 18/54 of VSTOR, and with `uv` high MH shorts Rbot and the tap becomes 17/53 of VSTOR. The falling trip is therefore three times the voltage at `ref`, so every millivolt of error in your reference moves the falling trip by 3 mV. The trip points are untrimmed.

![Falling and rising trip at each corner](trip_corners.png)

The plot shows the falling and rising trips of the trip bench at each corner, from the sign-off run on the extracted core, with the 1.17 and 1.23 V limits of the falling trip. The hysteresis stays within 48.0 to 49.0 mV.

The falling trip limit of 1.17 to 1.23 V in the specification applies without mismatch. Device mismatch spreads the trip of each part around its corner value, as the table shows for 30 fixed-seed mismatch samples at each corner (`make trip-mismatch` for commit f5a7eea, the trip bench on the extracted core and divider, before the replica hold and the deglitch timer joined the monitor; neither is on the trip's signal path, and the nominal falling trips of that time and of the sign-off run agree within 0.6 mV). At ss one sample of 30 falls 0.4 mV below 1.17 V, so you should allow about 3 sigma of mismatch (28 to 30 mV) on top of the corner spread when you budget the trip of a single part.

| Corner | Mean falling trip | Sigma | Lowest | Highest |
|---|---|---|---|---|
| tt, 27 C, 0.60 V | 1.2031 V | 9.4 mV | 1.1784 V | 1.2187 V |
| ss, 0 C, 0.54 V | 1.1960 V | 9.9 mV | 1.1696 V | 1.2125 V |
| ff, 70 C, 0.66 V | 1.2123 V | 9.1 mV | 1.1883 V | 1.2273 V |

## Delay against ramp rate

The delay is the time from VSTOR crossing the static falling trip to `uv` rising through half VDD. On the specification's 1 V/ms ramp it is 37.4 us at tt and 42.5 us at ss (sign-off run, extracted leaves). About 10 us of it is the RC of the divider's 12-unit Thevenin resistance with the 1.03 pF on `tap`, and the rest is the comparator.

![Delay against the VSTOR ramp rate](delay_sweep.png)

The curves are the behavioural model, fitted at each corner, on ramps from 1.8 V down to 1.0 V at 1 V/s to 10 V/ms. The squares are the transistors (extracted core) on the same ramps at 100 V/s, 1 V/ms and 10 V/ms. Each delay is counted from its own static trip, read on a 0.1 V/s ramp for the model and a 1 V/s ramp for the transistors. The figures and the command that made them are in `data/delay_sweep.csv` (`make delay-sweep` on commit 2753657, before the replica hold and the deglitch timer; it was not run again).

| Ramp | tt transistors | tt model | ss transistors | ss model | ff transistors | ff model |
|---|---|---|---|---|---|---|
| 100 V/s | 56.9 us | 37.8 us | 63.3 us | 42.5 us | 48.1 us | 32.7 us |
| 1 V/ms | 38.1 us | 37.8 us | 42.8 us | 42.6 us | 32.7 us | 32.7 us |
| 10 V/ms | 34.6 us | 38.8 us | 39.2 us | 44.8 us | 26.2 us | 32.7 us |

At 1 V/ms the model is within 1% of the transistors at every corner. At 10 V/ms it answered 12 to 25% late on that circuit, but the current circuit is slower than these transistor figures at ss, and the model is not on the cautious side there. Below 1 V/ms the transistors' delay grows, because `pre` then passes the gain-stage threshold slowly enough for the gate-drain capacitance of M11 to hold it, while the model keeps a near-fixed lag and reads about a third low at 100 V/s. In VSTOR terms that error is under 2 mV. The design note "Pole of the behavioural model" records why one pole cannot follow both ends.

## Supply and divider current

The VDD current is about 34 nA at tt while VSTOR is above the trip. Below the trip the output mirror of the M1 side and the gain-stage load M12 carry current, and the pair current grows as VSTOR falls until Ms bounds it. At tt the VDD current is 66.0 nA at VSTOR 1.15 V and 82.1 nA at VSTOR 0 V.

![VDD current against VSTOR at each corner](supply_current.png)

The plot shows the VDD current of the current bench at six held VSTOR levels, each reached from above, from the sign-off run on the extracted leaves. The largest figure is 199.3 nA at ff with VSTOR at 1.30 V, where `uv` and `uvd` are low and the hold's pull-ups leak into them. The specification bounds the current at tt only.

The divider is 54 units (about 45 MOhm at tt) from VSTOR to ground, so it draws 40.0 nA at 1.8 V and proportionally less at lower VSTOR. This current comes from VSTOR, not from VDD.

## Offset

The untrimmed offset at the comparator input has a sigma of 3.01 mV over 30 fixed-seed mismatch samples at tt. Because the tap is a third of VSTOR, the offset moves the trips on VSTOR by three times its value.

![Input offset samples at tt](offset_samples.png)

The plot shows the 30 offset samples of the offset bench at tt, from the sign-off run on the extracted core, where `fw_core` is driven alone with each input through 12 divider units. In the function bench under mismatch (30 samples a corner, 1 V/ms ramp, sign-off run, extracted leaves), the VSTOR at which `uv` rises spreads with a sigma of 6.8 mV at tt, 7.0 mV at ss and 6.7 mV at ff. The stretch target of 2 mV is missed.

## Supply ripple

A 5 um by 5 um MIM capacitor from `uv` to `ref` inside the divider steps `ref` up as `uv` rises and down as it falls. The comparator therefore sees its hysteresis within a few microseconds of an edge, long before the resistive hysteresis has reached the tap through its 10 MOhm. In the 10 kHz VDD ripple run, `ref` moves by 28.7 mV 2 us after a rising `uv` edge at ff and by 16.3 mV at ss, where `uv` itself rises over several microseconds (ripple bench, extracted core with the divider on the schematic). The step decays through Rcomp as MH takes over.

Without this capacitor, 20 mV p-p of square ripple at 100 kHz on VDD gave three `uv` edges within 7.5 us at ff as VSTOR fell through the trip at 10 V/s. With it, `uv` makes exactly one edge per crossing, falling and rising, and so does `uvd`, with 20 mV p-p of square ripple on VDD and with 30 mV p-p on VSTOR, each at 10 kHz, 100 kHz and 1 MHz, at tt, ss and ff (the six ripple benches of the sign-off run, also run by `make ripple`, extracted leaves). Each ripple bench first finds its corner's trips on a 10 V/s ramp without ripple, then ramps at 10 V/s through a band around each trip with the ripple on: 3 mV either side with VDD ripple and 18 mV either side with VSTOR ripple. Edges are counted against half the DC supply.

| Ripple | VSTOR at the `uv` edge, falling, tt / ss / ff | Rising, tt / ss / ff |
|---|---|---|
| 20 mV p-p at 10 kHz on VDD | 1.2005 / 1.1932 / 1.2112 | 1.2477 / 1.2398 / 1.2579 |
| 20 mV p-p at 100 kHz on VDD | 1.2003 / 1.1930 / 1.2102 | 1.2488 / 1.2411 / 1.2590 |
| 20 mV p-p at 1 MHz on VDD | 1.2001 / 1.1928 / 1.2099 | 1.2487 / 1.2408 / 1.2589 |
| 30 mV p-p at 10 kHz on VSTOR | 1.2089 / 1.1997 / 1.2208 | 1.2402 / 1.2313 / 1.2504 |
| 30 mV p-p at 100 kHz on VSTOR | 1.2001 / 1.1928 / 1.2099 | 1.2486 / 1.2408 / 1.2589 |
| 30 mV p-p at 1 MHz on VSTOR | 1.2001 / 1.1928 / 1.2099 | 1.2486 / 1.2408 / 1.2589 |

The VSTOR in this table is the DC ramp at the edge, without the ripple. With 30 mV of VSTOR ripple at 10 kHz the edge comes where the ripple's trough (falling) or crest (rising) reaches the trip, which is 7 to 10 mV early because the divider already filters part of it. At 100 kHz and above the divider filters the ripple on the tap, and the edge comes at the DC trip.

## Start-up and power-up

Until the preamplifier has settled after power-up, the gain stage would report a good rail whatever VSTOR is. The power-up hold `fw_hold` therefore keeps `uv` and `uvd` high. Its timer is held at ground until a replica of the comparator's tightest headroom branch, fed from `vb`, carries 22% of its current. Only then does it count, so no VDD ramp, however slow, releases the hold before the comparator's branches conduct. The hold does not wait for `vref`. Bring `vref` to 0.4 V before the hold lets go, or ignore `uv` until it is. While the hold is on, Mh clamps the gain-stage output low, and Mu and Muf pull `uv` and `uvd` up with VDD from the first microsecond of a ramp. A dropout re-arms the hold when VDD falls over 200 us, as in the startup bench. A dropout of a few microseconds with a fast fall fails at ss, 0 C, 0.54 V: the hold is not re-armed, and `uv` reads a good rail below the trip for a short time after VDD returns. The design note "Power-up hold keyed to VDD" gives the circuit and the cases that sized it.

The startup bench runs 13 cases at every corner: power-ups in 1 us at VSTOR 1.8, 1.15 and 0 V; dropouts of 1 us, 50 us and 1 ms, each with VDD falling over 200 us; power-ups 0.1 ms and 0.4 ms after VDD fell over 200 us and went off; VDD ramps of 100 us at VSTOR 1.10 V and 1.19 V, of 1 ms at 1.10 V, and of 10 ms at 1.19 V and 1.35 V. In none of them does `uv` or `uvd` read a good rail below the trip once VDD has passed 0.5 V. On the slow ramps and long dropouts the limit is 0.45 V at VSTOR 1.10 V and 0.535 V at VSTOR 1.19 V, which is below the trip at every corner. With VSTOR at 1.8 V and at 1.35 V, both outputs end low.

| Corner | Start-up time, VDD passing 0.5 V to `uv` falling, VSTOR 1.8 V | Lowest VDD from which `uv` is valid | Run and netlist |
|---|---|---|---|
| tt, 27 C, 0.60 V | 172 us | 0.27 V | sign-off run, extracted leaves |
| ss, 0 C, 0.54 V | 578 us | 0.40 V | sign-off run, extracted leaves |
| ff, 70 C, 0.66 V | 10 us | 0.01 V | sign-off run, extracted leaves |
| fs, 27 C, 0.60 V | 24 us | 0 V | `make startup-corners` on commit 26bc476, extracted leaves |
| sf, 27 C, 0.60 V | 401 us | 0.40 V | same |
| fs, 0 C, 0.54 V | 86 us | 0.11 V | same |
| fs, 70 C, 0.66 V | 5 us | 0 V | same |
| sf, 70 C, 0.66 V | 179 us | 0.35 V | same |

These times hold with `vref` and the `ibias` sink up before VDD rises. From a discharged circuit the hold lasts longer, and at ss, 0 C, 0.54 V it outlasts 578 us. Every bench starts from its operating point with VDD at 0 V and `vref` and the `ibias` sink already up, and its 1 ms before the stimulus is for that start.

The lowest valid VDD is the highest VDD at which `uv` read a good rail in any of the 13 runs, where it was due high. Above it, `uv` is right in every run. Your system therefore sees `uv` and `uvd` asserted for the hold time after every power-up, whatever VSTOR is.

At sf, 0 C, 0.54 V, which is not a corner of the specification, the run stops on its state check: `ibias` sits below the 0.1 V that the benches require. That is the bias pin's headroom, not the hold, and the hold's outputs were not judged there. The hold works down to VDD 0.54 V.

## Deglitched output uvd

`uvd` follows `uv` only once `uv` has been at its new level for the deglitch time, net of the time it was back at the old one. Use it for load enables. A single dip shorter than the deglitch time leaves `uvd` alone, but a train of short dips in which `uv` is high more than it is low moves `uvd` as one long dip does. `uv` keeps its own delay, for the fast path.

`fw_deglitch` integrates on `dg`, a 13.1 um square MIM capacitor with its bottom plate on `vss`. While `uv` is high, a stack of four exact copies of the bias devices M0s and M0 charges `dg`. While it is low, an NMOS mirror fed by a second such stack discharges it. A Schmitt trigger whose levels NMOS devices set, with a third copy stack as its load, reads `dg` and drives `uvd` through an inverter. The copies' bodies are on `vref`, as M0's is, so the current does not move with VDD. During the hold, Mf forces the trigger, a preset lifts `dg` to VDD, and the core's Muf drives `uvd` high.

| Figure | tt | ss | ff | fs, 70 C | Limit | Run and netlist |
|---|---|---|---|---|---|---|
| `uv` rising to `uvd` rising, 1 V/ms | 139.5 us | 169.2 us | 128.1 us | | 80 to 200 us | sign-off run, extracted leaves |
| `uv` falling to `uvd` falling, 1 V/ms | 183.4 us | 166.8 us | 187.0 us | | 80 to 200 us | sign-off run, extracted leaves |
| `uv` rising to `uvd` rising, block alone | 149.4 us | 174.1 us | 138.9 us | 104.0 us | 80 to 200 us | `signoff run signoff/fw_deglitch.toml` on commit 0264daf, extracted cell |
| `uv` falling to `uvd` falling, block alone | 171.4 us | 154.3 us | 173.4 us | 107.9 us | 80 to 200 us | same |
| `dg` with `uv` low, settled | | | 0.38 mV | 0.25 mV | at most 50 mV | same |
| `uv` high time in a 40 us dip from 1.30 V to 1.10 V | 56.8 us | 49.8 us | 63.3 us | | no `uvd` edge | sign-off run, extracted leaves |

A 40 us dip from 1.30 V to 1.10 V gives no `uvd` edge at any corner, and a 1 ms dip gives exactly one rising and one falling edge. With 20 mV p-p of square ripple on VDD or 30 mV p-p on VSTOR, at 10 kHz, 100 kHz or 1 MHz, `uvd` makes one edge per 10 V/s crossing, as `uv` does (sign-off run, extracted leaves).

The deglitch time under mismatch is wider than the table. Over 30 fixed-seed samples a corner in the function bench (sign-off run, extracted leaves), the rising time spans 130.6 to 156.1 us at tt, 153.7 to 183.4 us at ss and 116.2 to 142.4 us at ff, with a sigma of 7 to 9 us. The falling time spans 133.5 to 229.2 us at tt, 117.8 to 212.8 us at ss and 142.9 to 224.4 us at ff, with a sigma of 21 to 25 us. It exceeds 200 us in 8, 2 and 9 samples. The specification's rows are at the corners without mismatch, and no row judges the spread. If your load enable needs the falling time within 200 us on every part, allow for 230 us at the three corners, and more at VDD 0.66 V with ss transistors.

## What ibias and vref must provide

### ibias

`ibias` is the gate and drain of the diode-connected bias PMOS M0, so you must sink 5 nA out of the pin. Your sink must keep its current with the pin as low as 0.148 V, the pin voltage at ss, 0 C and 0.54 V (headroom bench, sign-off run, extracted core). The pin sits at 0.354 V at tt and 0.589 V at ff. Every bench withholds its figures when the pin is below 0.1 V in a settled phase. The pin carries about 4,700 um2 of gate, counted from the circuit files: 2,190 um2 in the core and 2,506 um2 in the deglitch timer's copy stacks. Before the timer joined, with 2,172 um2, it settled within 2 mV in 0.20 ms at ss after power-up (design note "Delay margin for the drawn core", schematic). That settling was not run again with the timer.

On the circuit before the hold and the deglitch timer, at tt the trip stayed within 1.1976 to 1.2008 V and the hysteresis within 47.6 to 50.1 mV from 2 to 20 nA. The delay sets the lower end of the range and the VDD current the upper end.

| ibias | Falling trip | Hysteresis | Delay | VDD current at VSTOR 0 V | `ibias` pin |
|---|---|---|---|---|---|
| 2.5 nA | 1.2007 V | 49.6 mV | 57.2 us | | |
| 3 nA | 1.2005 V | 49.3 mV | 49.1 us | 47.1 nA | 0.376 V |
| 3.5 nA | 1.2004 V | 49.0 mV | 44.9 us | | |
| 5 nA | 1.2000 V | 48.6 mV | 36.5 us | 78.4 nA | 0.354 V |
| 7 nA | 1.1995 V | 48.3 mV | 32.0 us | 109.4 nA | 0.340 V |
| 10 nA | 1.1990 V | 47.9 mV | 27.5 us | 155.7 nA | 0.324 V |

The figures come from the trip, delay, current and headroom benches at tt_27C_0v60 with `--at ibias=...` (`signoff sim signoff/frost_warden.toml`, extracted core), run before the replica hold and the deglitch timer joined the monitor and not run again, and the 5 nA row from the sign-off run of that time. The table is that earlier circuit's. On the current circuit the delay row fails at 3 nA at tt. The ss and ff corners were not run at other currents. The delay at ss is already 42.5 us at 5 nA (sign-off run, extracted leaves), so the lower end there is expected higher than at tt.

### vref

`vref` sets the trip, at three times its value. The hold does not wait for `vref`. Bring `vref` to 0.4 V before the hold lets go, or ignore `uv` until it is. It biases the wells of M0 and M12 directly and the wells of M2 through Rcomp (12 units, about 10 MOhm at tt). With VSTOR held from 1.8 to 0 V, the pin current stays within 15 pA at tt and ss, and at ff, 70 C up to 2.46 nA flows out of the pin into your reference (current bench records of the sign-off run, extracted leaves). Most of it is the source junctions of the deglitch timer's twelve M0 copies, which sit near VDD in wells on `vref`. The capacitance at the pin is 1.90 to 1.92 pF at 1 kHz and 0.71 to 0.75 pF at 1 MHz, where Rcomp hides most of the M2 wells (`signoff sim benches/blocks/blocks.toml vref_load` at the three corners, schematic, VSTOR 1.8 V). That deck does not hold the deglitch timer, whose twelve M0 copies add their wells to the pin, and it was not extended to it. The drawn core adds about 0.11 pF of wiring to `vref`, counted from its extracted netlist and not included in that deck.

Every figure of this datasheet was taken with `vref` through 100 kOhm. By calculation from the pin current, that impedance drops 0.25 mV at ff, which moves the falling trip by 0.74 mV and is included in the figures. If your reference has a source impedance R, the falling trip moves by about three times R times the pin current, which is 7.4 mV for each MOhm at ff. A source impedance of 100 kOhm or less therefore reproduces the figures above.

## Input-PNP substrate current at low VSTOR

When VSTOR has collapsed, the common source node of the pair sits 0.40 to 0.46 V above the tap, and the M1 source junctions are forward-biased into the `tap` well. In silicon each of them is the emitter of a vertical PNP whose collector is the substrate. The transistor models leave that device out, so the collector current is estimated with the kit's sky130_fd_pr__pnp_05v5_W3p40L3p40 attached at each input source. One side is counted as eight devices, because the drawn source junction of a side has a perimeter of 110 um and the kit's PNP saturation current scales with emitter perimeter.

| VSTOR held | tt 27 C 0.60 V | ss 0 C 0.54 V | ff 70 C 0.66 V |
|---|---|---|---|
| 1.15 V | 0.003 nA | 0.003 nA | 0.045 nA |
| 0.8 V | 0.004 nA | 0.002 nA | 0.70 nA |
| 0.4 V | 0.075 nA | 0.001 nA | 5.48 nA |
| 0 V | 1.53 nA | 0.044 nA | 14.6 nA |

The table gives the tap-side collector current of the `pnp` block deck (`signoff sim benches/blocks/blocks.toml pnp`, schematic). Readings of a few pA are the simulator's minimum conductance and not device current, and the ref side stays below 0.04 nA. The collector current is drawn from the common source node, whose current Ms bounds, so it does not raise the VDD current. At ff and VSTOR 0 V the VDD current is 74.4 nA with the PNPs against 81.6 nA without them (current bench, schematic). `uv` stays high in every state below the trip. The design note "Input PNP substrate current at low VSTOR" gives the device count and the runs.

## Behavioural model

`model/frost_warden.va` is a Verilog-A module with the ports of `frost_warden`, `uvd` included, for chip-level simulations in which the transistors would be too slow. It contains the divider as its unit counts with MH across the bottom unit, the capacitance of `tap`, the preamplifier as its input offset, one pole and a tanh-limited transconductance into `pre` with its output resistance, a smooth output stage, the bias diode on `ibias`, the VDD current between its two levels, the power-up hold, and the deglitch timer as a continuous-time integrator with a hysteretic trigger. It uses no event function, so OpenVAF compiles it for ngspice:

```
openvaf model/frost_warden.va -o build/frost_warden.osdi
```

In your deck, load the compiled model in a `.control` block ahead of the circuit, include the card of your corner, and place the monitor as an `N` device:

```
.control
pre_osdi build/frost_warden.osdi
.endc
.include model/cards/fw_model_tt_27C_0v60.spice
nmonitor vstor vdd vss vref ibias uv uvd fw_model
```

The cards in `model/cards/` hold every parameter as fitted at the three corners by the model bench of the sign-off run (`make model-cards`). The model bench simulates the blocks of the extracted core and the extracted divider at the corner that it runs: the divider in both `uv` states and its response into the core's `tap` capacitance, the core with `pre` held for the gain-stage threshold, Gm, offset and output resistance, the core on a falling tap ramp for the pole, the deglitch timer on one `uv` pulse for its two effective currents and trigger levels, and the whole monitor on a 10 V/s ramp for the hold time, its falling trip and its rising deglitch time. It then compiles the model in its own run folder and runs it on the same ramp.

| Parameter | Meaning | tt | ss | ff |
|---|---|---|---|---|
| `r_unit` | one divider unit | 833 kOhm | 958 kOhm | 708 kOhm |
| `r_switch` | MH on-resistance | 8.5 kOhm | 21.3 kOhm | 5.8 kOhm |
| `c_tap` | capacitance of `tap` | 1.03 pF | 1.03 pF | 1.03 pF |
| `v_offset` | tap less ref at the trip | 0.37 mV | -2.00 mV | 3.34 mV |
| `f_pole` | preamplifier pole | 5.81 kHz | 5.21 kHz | 6.70 kHz |
| `gm` | transconductance | 273 nS | 223 nS | 326 nS |
| `i_max` | current limit of the tanh | 15.2 nA | 12.9 nA | 19.9 nA |
| `r_out` | output resistance of `pre` | 473 MOhm | 442 MOhm | 365 MOhm |
| `v_threshold` | `pre` at the gain-stage threshold | 0.288 V | 0.347 V | 0.213 V |
| `t_hold` | hold release after VDD reaches half its level | 164 us | 561 us | 12.9 us |
| `c_deglitch` | capacitance the deglitch currents are referred to | 0.42 pF | 0.42 pF | 0.42 pF |
| `i_charge` | effective charge current of `dg` | 1.07 nA | 0.92 nA | 1.08 nA |
| `i_sink` | effective sink current of `dg` | 0.97 nA | 0.76 nA | 1.26 nA |
| `v_rise` | `dg` at which `uvd` rises | 0.381 V | 0.384 V | 0.359 V |
| `v_fall` | `dg` at which `uvd` falls | 0.204 V | 0.263 V | 0.119 V |

The model's falling trip on the 10 V/s ramp lies within 0.83 mV of the transistors' at every corner, and its rising deglitch time within 3.7% (sign-off run, extracted leaves), and the planted fault that draws M10 30 um wide instead of 20 um moves the fitted offset to 9.0 mV at tt and 12.7 mV at ff, and the model's trip to 1.2377 V at ff, outside its 1.17 to 1.23 V row (fault run of the sign-off). The hold releases within 5 us of the transistors. The model leaves out mismatch (which spreads the falling deglitch time most), the supply dependence of the trip (at most 4.1 mV across VDD on the transistors), the substrate PNP and the slow-ramp growth of the delay described above. Its VDD current follows only its two fitted levels, so use the current table above for power budgets.

## Layout

The monitor is one hard macro, `frost_warden`, of 87.9 um by 407.6 um (35,823 um2). The divider sits at the bottom, the comparator core above it and the deglitch timer at the top. Five short wires join `tap`, `ref`, `uv`, `vref` and `vss` across the channel between the divider and the core. Seven more join `vdd`, `vss`, `uv`, `hold`, `vref`, `ibias` and `uvd` across the channel between the core and the timer. They rise from the core's hold channel right of its two MIM capacitors. Every pin is on metal4 at the cell edge. `make layout` writes the GDS and the LEF abstract (`lef write -hide`) under build/.

| Pin | Edge | Layer |
|---|---|---|
| vstor | bottom left | metal4 |
| vref | left | metal4 |
| vdd | right | metal4 |
| vss | right | metal4 |
| ibias | right | metal4 |
| uv | right | metal4 |
| uvd | right, near the top | metal4 |

The signoff run of `frost_warden_macro.toml` finds the whole macro DRC clean in KLayout and Magic, LVS matched with every body terminal, and its LEF consistent, and the function bench works at every corner on the whole flat extraction.

The comparator core `fw_core`, with the power-up hold and its replica, covers 16,960 um2. The signoff run of `fw_core.toml` finds it DRC clean and LVS matched, and gives alpha 0.734 at tt, 0.720 at ss and 0.733 at ff on the extracted core.

The divider `fw_divider` covers 7,969 um2. Its 66 units and 4 dummies lie in one row inside one guard ring, as a one-dimensional common centroid (Rcomp 6, Rtop 18, Rmid and Rbot 18, Rtop 18, Rcomp 6). MH sits above the row beside `hyst`, and the kick capacitor above the right end. The signoff run of `fw_divider.toml` finds it DRC clean and LVS matched, with the tap ratio within 0.032% of 1/3 with `uv` low and within 0.098% of 17/53 with `uv` high at every corner on the extracted divider.

The deglitch timer `fw_deglitch` covers 83.0 um by 64.15 um (5,325 um2). Its 24 copies of M0s and M0 stand in two rows as a common centroid, with the MIM capacitor over the upper row. The signoff run of `fw_deglitch.toml` finds it DRC clean and LVS matched.

![The frost_warden macro, divider below, core in the middle and deglitch timer at the top](frost_warden_layout.png)
