# frost-warden under-voltage monitor

frost-warden watches the storage rail VSTOR of an energy-harvesting power-management chip and asserts `uv` when VSTOR falls below 1.20 V. It releases `uv` about 48 mV higher. It runs from the always-on 0.6 V domain (0.54 to 0.66 V, 0 to 70 C) on SKY130 and draws about 31 nA from VDD while VSTOR is high.

A resistive divider makes a one-third tap of VSTOR, and a comparator compares the tap with the 0.4 V reference that you supply on `vref`. The comparator input is a bulk-driven PMOS pair whose two sources are fed through one series device Ms, with a partial positive-feedback load. When `uv` rises, MH shorts the bottom unit of the divider, which lowers the tap ratio and sets the hysteresis. A power-up hold keeps `uv` high until the comparator has settled.

```
                 fw_divider                                  fw_core
 vstor -- Rtop 36u --+-- tap ----------------------> tap -+
                     Rmid 17u                             |  fw_bias --vb--> fw_preamp --pre--> fw_gain --out--> fw_inverter --+--> uv
                     +-- hyst -- MH drain                 |   (M0)          (Ms, M1..M10)      (M11, M12)  |    (M13, M14)     |
                     Rbot 1u     MH gate <-- uv ----------+                                  fw_hold ------+-------------------+
                     vss         MH source -- vss         |                                  (timer, Mh, Mu)
 vref --+-- Rcomp 12u -- ref ----------------------> ref -+  (M2 wells)
        +------------------------------------------> vref-+  (M0 and M12 wells)
 ibias <- 5 nA ------------------------------------> ibias+  (M0 gate and drain)
```

The unit `u` is one res_xhigh_po resistor, 0.35 um by 113 um (833 kOhm at tt).

| Port | Direction | Range | Description |
|---|---|---|---|
| vstor | input | 0 to 1.8 V | monitored rail, top of the divider |
| vdd | supply | 0.54 to 0.66 V | always-on domain |
| vss | ground | 0 V | substrate and ground |
| vref | input | 0.4 V | reference, to the M0 and M12 wells and through Rcomp to the M2 wells |
| ibias | input | 5 nA drawn out of the pin, pin at 0.1 V or more | bias current, the pin is the M0 gate and drain |
| uv | output | vdd domain, CMOS | high while VSTOR is below the trip |

## Electrical characteristics

Min and max are taken over the three corners of the specification: tt at 27 C and 0.60 V, ss at 0 C and 0.54 V with high resistors and capacitors, and ff at 70 C and 0.66 V with low ones. Typ is the tt figure. Every bench drives VSTOR through 1 kOhm, `vref` through 100 kOhm and `ibias` from an nfet_01v8 mirror, and loads `uv` with 20 fF. "Sign-off run" is `signoff run signoff/frost_warden.toml`, which simulates the extracted comparator core (`fw_core`) and the extracted divider (`fw_divider`, with MH and the kick capacitor), both with capacitance only.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Run and netlist |
|---|---|---|---|---|---|---|---|
| Falling trip | VSTOR falling at 10 V/s, untrimmed, no mismatch | 1.1928 | 1.2001 | 1.2093 | V | 1.17 to 1.23 | sign-off run, extracted core and divider |
| Rising trip | VSTOR rising at 10 V/s | 1.2406 | 1.2485 | 1.2580 | V | | sign-off run, extracted core and divider |
| Hysteresis | rising less falling trip | 47.8 | 48.4 | 48.7 | mV | 30 to 60 | sign-off run, extracted core and divider |
| Trip shift across VDD | VDD 0.54 and 0.66 V at each corner | 1.59 | 2.50 | 4.10 | mV | at most 6 | sign-off run, extracted core and divider |
| Offset sigma at the comparator input | 30 samples at tt | | 2.98 | | mV | at most 4 | sign-off run, extracted core and divider |
| Offset sigma at the comparator input | 30 samples each at ss and ff | 2.85 | | 3.13 | mV | | `make offset-corners`, extracted core |
| Delay | VSTOR falling at 1 V/ms, static trip to `uv` at half VDD | 31.8 | 36.6 | 42.9 | us | at most 50 | sign-off run, extracted core and divider |
| Delay | VSTOR falling at 10 V/ms from 1.8 V | 26.2 | 34.6 | 39.2 | us | | `make delay-sweep`, extracted core |
| Delay | VSTOR falling at 100 V/s from 1.8 V | 48.1 | 56.9 | 63.3 | us | | `make delay-sweep`, extracted core |
| VDD current | VSTOR 1.8 V | 27.7 | 31.1 | 49.1 | nA | | sign-off run, extracted core and divider |
| VDD current | largest of VSTOR 1.8, 1.30, 1.15, 0.8, 0.4 and 0 V | 76.1 | 78.4 | 84.6 | nA | at most 120 at tt | sign-off run, extracted core and divider |
| Divider current | VSTOR 1.8 V, `uv` low | 34.8 | 40.0 | 47.1 | nA | at most 60 | sign-off run, extracted divider |
| Power-up hold | VSTOR 1.8 V, VDD passing 0.5 V to `uv` falling | 11.2 | 326 | 540 | us | | sign-off run, extracted core |
| `ibias` pin voltage | 5 nA, monitor at its trip | 0.148 | 0.354 | 0.589 | V | at least 0.1 | sign-off run (headroom bench), extracted core and divider |
| `vref` pin current, out of the pin | VSTOR held from 1.8 to 0 V | -3.8 | 4.5 | 587 | pA | | sign-off run (current bench records), extracted core |
| `vref` pin capacitance | 1 kHz, VSTOR 1.8 V | 1.90 | 1.92 | 1.92 | pF | | `vref_load` block deck, schematic |
| Alpha | comparator core at balance | 0.720 | 0.734 | 0.734 | | at most 0.8 at tt, below 0.9 | sign-off run, extracted core and divider |
| Least saturated drain-source voltage | monitor at its trip | 0.124 | 0.225 | 0.225 | V | at least 0.1 | sign-off run (headroom bench), extracted core and divider |
| Input-PNP collector current, tap side | VSTOR 0 V, estimate | 0.044 | 1.53 | 14.6 | nA | | `pnp` block deck, schematic |
| Model falling trip | 10 V/s, model fitted at the corner | 1.1936 | 1.2007 | 1.2097 | V | 1.17 to 1.23 | sign-off run, model fitted on the extracted core and divider |
| Model against transistors, falling trip | 10 V/s, same run | 0.40 | 0.61 | 0.80 | mV | at most 5 | sign-off run, model and extracted core and divider |

The whole monitor powers up and trips both ways at every corner, under mismatch in all 90 samples, with eight of the kit's vertical PNPs at each input source, and through the seven start-up cases (sign-off run, extracted core). At VDD 0.5 V it works at tt and ff but not at ss, 0 C, where `uv` lags a power-up 0.1 ms after VDD went off by about 5 us. That row is a stretch target.

`make datasheet-plots` writes the plots below and the figures they show, in `data/signoff_figures.csv`, from the folder of the last sign-off run.

ngspice drops the temperature coefficient of res_xhigh_po, so the divider current is simulated without it. Counted by hand from the kit's coefficients, the worst divider current is 53.2 nA (low resistors, 70 C, `uv` high).

## Trip and hysteresis

`uv` rises when VSTOR falls through the falling trip and falls again when VSTOR rises through the rising trip. With `uv` low the tap is 18/54 of VSTOR, and with `uv` high MH shorts Rbot and the tap becomes 17/53 of VSTOR. The falling trip is therefore three times the voltage at `ref`, so every millivolt of error in your reference moves the falling trip by 3 mV. The trip points are untrimmed.

![Falling and rising trip at each corner](trip_corners.png)

The plot shows the falling and rising trips of the trip bench at each corner, from the sign-off run on the extracted core, with the 1.17 and 1.23 V limits of the falling trip. The hysteresis stays within 48.0 to 48.8 mV.

The falling trip limit of 1.17 to 1.23 V in the specification applies without mismatch. Device mismatch spreads the trip of each part around its corner value, as the table shows for 30 fixed-seed mismatch samples at each corner (`make trip-mismatch`, the trip bench on the extracted core and divider). At ss one sample of 30 falls 0.4 mV below 1.17 V, so you should allow about 3 sigma of mismatch (28 to 30 mV) on top of the corner spread when you budget the trip of a single part.

| Corner | Mean falling trip | Sigma | Lowest | Highest |
|---|---|---|---|---|
| tt, 27 C, 0.60 V | 1.2031 V | 9.4 mV | 1.1784 V | 1.2187 V |
| ss, 0 C, 0.54 V | 1.1960 V | 9.9 mV | 1.1696 V | 1.2125 V |
| ff, 70 C, 0.66 V | 1.2123 V | 9.1 mV | 1.1883 V | 1.2273 V |

## Delay against ramp rate

The delay is the time from VSTOR crossing the static falling trip to `uv` rising through half VDD. On the specification's 1 V/ms ramp it is 36.6 us at tt and 42.9 us at ss (sign-off run, extracted core and divider). About 10 us of it is the RC of the divider's 12-unit Thevenin resistance with the 1.03 pF on `tap`, and the rest is the comparator.

![Delay against the VSTOR ramp rate](delay_sweep.png)

The curves are the behavioural model, fitted at each corner, on ramps from 1.8 V down to 1.0 V at 1 V/s to 10 V/ms. The squares are the transistors (extracted core) on the same ramps at 100 V/s, 1 V/ms and 10 V/ms. Each delay is counted from its own static trip, read on a 0.1 V/s ramp for the model and a 1 V/s ramp for the transistors. The figures and the command that made them are in `data/delay_sweep.csv` (`make delay-sweep`).

| Ramp | tt transistors | tt model | ss transistors | ss model | ff transistors | ff model |
|---|---|---|---|---|---|---|
| 100 V/s | 56.9 us | 37.8 us | 63.3 us | 42.5 us | 48.1 us | 32.7 us |
| 1 V/ms | 38.1 us | 37.8 us | 42.8 us | 42.6 us | 32.7 us | 32.7 us |
| 10 V/ms | 34.6 us | 38.8 us | 39.2 us | 44.8 us | 26.2 us | 32.7 us |

At 1 V/ms the model is within 1% of the transistors at every corner. At 10 V/ms it answers 12 to 25% late, which puts it on the cautious side of the transistors, and the ff point is outside the 20% that the sweep table flags. Below 1 V/ms the transistors' delay grows, because `pre` then passes the gain-stage threshold slowly enough for the gate-drain capacitance of M11 to hold it, while the model keeps a near-fixed lag and reads about a third low at 100 V/s. In VSTOR terms that error is under 2 mV. The design note "Pole of the behavioural model" records why one pole cannot follow both ends.

## Supply and divider current

The VDD current is about 31 nA at tt while VSTOR is above the trip. Below the trip the output mirror of the M1 side and the gain-stage load M12 carry current, and the pair current grows as VSTOR falls until Ms bounds it. At tt the VDD current is 62.3 nA at VSTOR 1.15 V and 78.4 nA at VSTOR 0 V.

![VDD current against VSTOR at each corner](supply_current.png)

The plot shows the VDD current of the current bench at six held VSTOR levels, each reached from above, from the sign-off run on the extracted core. The largest figure is 84.6 nA at ff with VSTOR at 0.4 V. The specification bounds the current at tt only.

The divider is 54 units (about 45 MOhm at tt) from VSTOR to ground, so it draws 40.0 nA at 1.8 V and proportionally less at lower VSTOR. This current comes from VSTOR, not from VDD.

## Offset

The untrimmed offset at the comparator input has a sigma of 2.98 mV over 30 fixed-seed mismatch samples at tt. Because the tap is a third of VSTOR, the offset moves the trips on VSTOR by three times its value.

![Input offset samples at tt](offset_samples.png)

The plot shows the 30 offset samples of the offset bench at tt, from the sign-off run on the extracted core, where `fw_core` is driven alone with each input through 12 divider units. In the function bench under mismatch (30 samples a corner, 1 V/ms ramp, sign-off run, extracted core), the VSTOR at which `uv` rises spreads with a sigma of 7.9 mV at tt, 9.0 mV at ss and 8.4 mV at ff. The stretch target of 2 mV is missed.

## Supply ripple

A 5 um by 5 um MIM capacitor from `uv` to `ref` inside the divider steps `ref` up as `uv` rises and down as it falls. The comparator therefore sees its hysteresis within a few microseconds of an edge, long before the resistive hysteresis has reached the tap through its 10 MOhm. In the 10 kHz VDD ripple run, `ref` moves by 28.7 mV 2 us after a rising `uv` edge at ff and by 16.3 mV at ss, where `uv` itself rises over several microseconds (ripple bench, extracted core with the divider on the schematic). The step decays through Rcomp as MH takes over.

Without this capacitor, 20 mV p-p of square ripple at 100 kHz on VDD gave three `uv` edges within 7.5 us at ff as VSTOR fell through the trip at 10 V/s. With it, `uv` makes exactly one edge per crossing, falling and rising, with 20 mV p-p of square ripple on VDD and with 30 mV p-p on VSTOR, each at 10 kHz, 100 kHz and 1 MHz, at tt, ss and ff (the six ripple benches run by `make ripple`, extracted core and divider). Each ripple bench first finds its corner's trips on a 10 V/s ramp without ripple, then ramps at 10 V/s through a band around each trip with the ripple on: 3 mV either side with VDD ripple and 18 mV either side with VSTOR ripple. Edges are counted against half the DC supply.

| Ripple | VSTOR at the `uv` edge, falling, tt / ss / ff | Rising, tt / ss / ff |
|---|---|---|
| 20 mV p-p at 10 kHz on VDD | 1.2005 / 1.1932 / 1.2098 | 1.2477 / 1.2398 / 1.2581 |
| 20 mV p-p at 100 kHz on VDD | 1.2002 / 1.1929 / 1.2095 | 1.2488 / 1.2410 / 1.2583 |
| 20 mV p-p at 1 MHz on VDD | 1.2001 / 1.1927 / 1.2093 | 1.2487 / 1.2408 / 1.2582 |
| 30 mV p-p at 10 kHz on VSTOR | 1.2089 / 1.1997 / 1.2193 | 1.2401 / 1.2322 / 1.2496 |
| 30 mV p-p at 100 kHz on VSTOR | 1.2000 / 1.1927 / 1.2093 | 1.2487 / 1.2408 / 1.2582 |
| 30 mV p-p at 1 MHz on VSTOR | 1.2000 / 1.1927 / 1.2093 | 1.2487 / 1.2408 / 1.2582 |

The VSTOR in this table is the DC ramp at the edge, without the ripple. With 30 mV of VSTOR ripple at 10 kHz the edge comes where the ripple's trough (falling) or crest (rising) reaches the trip, which is 7 to 10 mV early because the divider already filters part of it. At 100 kHz and above the divider filters the ripple on the tap, and the edge comes at the DC trip.

## Start-up and power-up

From the moment VDD passes 0.5 V, the power-up hold `fw_hold` keeps `uv` high until a `vb`-biased timer has charged a 0.5 pF capacitor. Until then the preamplifier has not settled and would report a good rail whatever VSTOR is. With VSTOR at 1.8 V, `uv` falls 326 us after VDD passes 0.5 V at tt, 540 us at ss and 11 us at ff (startup bench, sign-off run, extracted core and divider). Your system therefore sees `uv` asserted for up to 540 us after every power-up, whatever VSTOR is.

When VDD drops out, the timer discharges into `vdd` and the hold is re-armed. The startup bench checks a 1 us power-up at VSTOR 1.15 V and at 0 V, a 50 us dropout, power-ups 0.1 ms and 0.4 ms after VDD went off, and a 10 ms VDD ramp at VSTOR 1.35 V, at which `uv` must end low. `uv` never reads a good rail below the trip in any of these cases at the three corners. The hold works down to VDD 0.54 V.

## What ibias and vref must provide

### ibias

`ibias` is the gate and drain of the diode-connected bias PMOS M0, so you must sink 5 nA out of the pin. Your sink must keep its current with the pin as low as 0.148 V, the pin voltage at ss, 0 C and 0.54 V (headroom bench, sign-off run, extracted core). The pin sits at 0.354 V at tt and 0.589 V at ff. Every bench withholds its figures when the pin is below 0.1 V in a settled phase. The pin carries 2,172 um2 of gate, and with the bench's 5 nA it settles within 2 mV in 0.20 ms at ss after power-up (design note "Delay margin for the drawn core", schematic).

At tt the trip stays within 1.1976 to 1.2008 V and the hysteresis within 47.6 to 50.1 mV from 2 to 20 nA. The delay sets the lower end of the range and the VDD current the upper end.

| ibias | Falling trip | Hysteresis | Delay | VDD current at VSTOR 0 V | `ibias` pin |
|---|---|---|---|---|---|
| 2.5 nA | 1.2007 V | 49.6 mV | 57.2 us | | |
| 3 nA | 1.2005 V | 49.3 mV | 49.1 us | 47.1 nA | 0.376 V |
| 3.5 nA | 1.2004 V | 49.0 mV | 44.9 us | | |
| 5 nA | 1.2000 V | 48.6 mV | 36.5 us | 78.4 nA | 0.354 V |
| 7 nA | 1.1995 V | 48.3 mV | 32.0 us | 109.4 nA | 0.340 V |
| 10 nA | 1.1990 V | 47.9 mV | 27.5 us | 155.7 nA | 0.324 V |

The figures come from the trip, delay, current and headroom benches at tt_27C_0v60 with `--at ibias=...` (`signoff sim signoff/frost_warden.toml`, extracted core), and the 5 nA row from the sign-off run. At tt the delay and VDD current rows hold from 3 to 7 nA. The ss and ff corners were not run at other currents. The delay at ss is already 42.9 us at 5 nA (sign-off run, extracted core and divider), so the lower end there is expected above 3 nA.

### vref

`vref` sets the trip, at three times its value. It biases the wells of M0 and M12 directly and the wells of M2 through Rcomp (12 units, about 10 MOhm at tt). With VSTOR held from 1.8 to 0 V, the pin current stays within a few picoamperes at tt and ss, and at ff, 70 C up to 0.59 nA flows out of the pin into your reference (current bench records of the sign-off run, extracted core). The capacitance at the pin is 1.90 to 1.92 pF at 1 kHz and 0.71 to 0.75 pF at 1 MHz, where Rcomp hides most of the M2 wells (`signoff sim benches/blocks/blocks.toml vref_load` at the three corners, schematic, VSTOR 1.8 V). The drawn core adds about 0.11 pF of wiring to `vref`, counted from its extracted netlist and not included in that deck.

Every figure of this datasheet was taken with `vref` through 100 kOhm. By calculation from the pin current, that impedance drops 59 uV at ff, which moves the falling trip by 0.18 mV and is included in the figures. If your reference has a source impedance R, the falling trip moves by about three times R times the pin current, which is 1.8 mV for each MOhm at ff. A source impedance of 100 kOhm or less therefore reproduces the figures above.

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

`model/frost_warden.va` is a Verilog-A module with the ports of `frost_warden`, for chip-level simulations in which the transistors would be too slow. It contains the divider as its unit counts with MH across the bottom unit, the capacitance of `tap`, the preamplifier as its input offset, one pole and a tanh-limited transconductance into `pre` with its output resistance, a smooth output stage, the bias diode on `ibias`, the VDD current between its two levels and the power-up hold. It uses no event function, so OpenVAF compiles it for ngspice:

```
openvaf model/frost_warden.va -o build/frost_warden.osdi
```

In your deck, load the compiled model in a `.control` block ahead of the circuit, include the card of your corner, and place the monitor as an `N` device:

```
.control
pre_osdi build/frost_warden.osdi
.endc
.include model/cards/fw_model_tt_27C_0v60.spice
nmonitor vstor vdd vss vref ibias uv fw_model
```

The cards in `model/cards/` hold every parameter as fitted at the three corners by the model bench of the sign-off run (`make model-cards`). The model bench simulates the blocks of the extracted core and the extracted divider at the corner that it runs: the divider in both `uv` states and its response into the core's `tap` capacitance, the core with `pre` held for the gain-stage threshold, Gm, offset and output resistance, the core on a falling tap ramp for the pole, and the whole monitor on a 10 V/s ramp for the hold time and its falling trip. It then compiles the model in its own run folder and runs it on the same ramp.

| Parameter | Meaning | tt | ss | ff |
|---|---|---|---|---|
| `r_unit` | one divider unit | 833 kOhm | 958 kOhm | 708 kOhm |
| `r_switch` | MH on-resistance | 8.5 kOhm | 21.3 kOhm | 5.8 kOhm |
| `c_tap` | capacitance of `tap` | 1.03 pF | 1.03 pF | 1.03 pF |
| `v_offset` | tap less ref at the trip | 0.37 mV | -2.00 mV | 3.34 mV |
| `f_pole` | preamplifier pole | 5.78 kHz | 5.18 kHz | 6.65 kHz |
| `gm` | transconductance | 273 nS | 223 nS | 326 nS |
| `i_max` | current limit of the tanh | 15.2 nA | 12.9 nA | 19.9 nA |
| `r_out` | output resistance of `pre` | 473 MOhm | 442 MOhm | 365 MOhm |
| `v_threshold` | `pre` at the gain-stage threshold | 0.288 V | 0.347 V | 0.213 V |
| `t_hold` | hold release after VDD reaches half its level | 303 us | 522 us | 12.9 us |

The model's falling trip on the 10 V/s ramp lies within 0.80 mV of the transistors' at every corner (sign-off run), and the planted fault that draws M10 30 um wide instead of 20 um moves the fitted offset to 9.0 mV at tt and 12.7 mV at ff, and the model's trip to 1.2377 V at ff, outside its 1.17 to 1.23 V row (fault run of the sign-off). The hold releases within 5 us of the transistors. The model leaves out mismatch, the supply dependence of the trip (at most 4.1 mV across VDD on the transistors), the substrate PNP and the slow-ramp growth of the delay described above. Its VDD current follows only its two fitted levels, so use the current table above for power budgets.

## Layout

The monitor is one hard macro, `frost_warden`, of 86.9 um by 340.9 um (29,642 um2). The divider sits at the bottom and the comparator core above it, and five short wires join `tap`, `ref`, `uv`, `vref` and `vss` across the channel between them. Every pin is on metal4 at the cell edge. `make layout` writes the GDS and the LEF abstract (`lef write -hide`) under build/.

| Pin | Edge | Layer |
|---|---|---|
| vstor | bottom left | metal4 |
| vref | left | metal4 |
| vdd | right | metal4 |
| vss | right | metal4 |
| ibias | right | metal4 |
| uv | right | metal4 |

The signoff run of `frost_warden_macro.toml` finds the whole macro DRC clean in KLayout and Magic, LVS matched with every body terminal, and its LEF consistent, and the function bench works at every corner on the whole flat extraction.

The comparator core `fw_core` covers 17,262 um2. The signoff run of `fw_core.toml` finds it DRC clean and LVS matched, and gives alpha 0.734 at tt, 0.720 at ss and 0.733 at ff on the extracted core.

The divider `fw_divider` covers 7,969 um2. Its 66 units and 4 dummies lie in one row inside one guard ring, as a one-dimensional common centroid (Rcomp 6, Rtop 18, Rmid and Rbot 18, Rtop 18, Rcomp 6). MH sits above the row beside `hyst`, and the kick capacitor above the right end. The signoff run of `fw_divider.toml` finds it DRC clean and LVS matched, with the tap ratio within 0.032% of 1/3 with `uv` low and within 0.098% of 17/53 with `uv` high at every corner on the extracted divider.

![The frost_warden macro, divider below and core above](frost_warden_layout.png)
