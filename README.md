# frost-warden

frost-warden is a nanopower under-voltage monitor for the storage rail VSTOR of an energy-harvesting power-management chip, on SKY130 at transistor level. It asserts `uv` when VSTOR falls below 1.20 V and releases it about 48 mV higher, and `uvd` follows `uv` once `uv` has been at its new level for the deglitch time, net of the time it was back at the old one, for load enables that must ignore short dips. The deglitch time is 130 to 190 us at the three corners of the specification. The falling time grows with VDD, and at 0.66 V with ss transistors it exceeds 200 us. It runs from the always-on 0.6 V domain (0.54 to 0.66 V, 0 to 70 C) and draws about 34 nA from VDD at tt while VSTOR is high. It is delivered as a hard macro, `frost_warden`, of 87.9 um by 407.6 um (35,823 um2) with its GDS and LEF built from the layout scripts.

A resistive divider makes a one-third tap of VSTOR, and a comparator compares the tap with a 0.4 V reference. The comparator input is a bulk-driven, non-tailed PMOS pair whose NMOS loads carry a cross-coupled pair with a positive-feedback factor alpha of 0.73. This raises the stage transconductance to the body transconductance over (1 - alpha) and makes the pair behave differentially without a tail device. When `uv` rises, a low-threshold NMOS shorts the bottom unit of the divider, which lowers the tap ratio and sets the hysteresis.

The two pair sources meet at one node, which is fed from `vdd` through one series PMOS, Ms. Ms works in triode at the balance point and drops only 33 mV at ss, 0 C, 0.54 V and 59 mV at ff, 70 C, 0.66 V (headroom bench, extracted core), so it is not a saturated tail. For a differential input the common source node stays still and the pair keeps its full body transconductance. As VSTOR falls, Ms bounds the pair current near 1.25 times its balance value.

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

The unit `u` is one res_xhigh_po resistor, 0.35 um by 113 um (833 kOhm at tt). A 5 um by 5 um MIM kick capacitor in `fw_divider` joins `uv` to `ref`. It steps `ref` by about 20 mV within 2 us of a `uv` edge, so the hysteresis reaches the comparator before the tap has moved, and it decays through Rcomp while MH takes over. It has no DC path, so the static trips and the currents do not depend on it.

## Ports

| Port | Direction | Range | Description |
|---|---|---|---|
| vstor | input | 0 to 1.8 V | monitored rail, top of the divider |
| vdd | supply | 0.54 to 0.66 V | always-on domain |
| vss | ground | 0 V | substrate and ground |
| vref | input | 0.4 V | reference, to the M0 and M12 bodies and through Rcomp to the M2 wells |
| ibias | input | 5 nA drawn out of the pin, pin at 0.1 V or more | bias current, the pin is the M0 gate and drain |
| uv | output | vdd domain, CMOS | high while VSTOR is below the trip. The delay figures hold with 20 fF. The delay grows with the load, so buffer `uv` next to the macro |
| uvd | output | vdd domain, CMOS | `uv` deglitched: rises once `uv` has been high for the deglitch time, net of the time it was low, and falls likewise; high during the power-up hold |

## Start-up

At power-up the preamplifier takes tens of microseconds to settle, and until it has, the gain stage would report a good rail whatever VSTOR is. The power-up hold `fw_hold` therefore keeps `uv` and `uvd` high. Its timer is held discharged until a replica of the comparator's tightest headroom branch, fed from `vb`, carries 22% of its current. Only then does a `vb`-biased PMOS charge the 0.5 pF timer, so no VDD ramp, however slow, releases the hold before the comparator's branches conduct. The hold does not wait for `vref`. Bring `vref` to 0.4 V before the hold lets go, or ignore `uv` until it is. While the hold is on, a clamp holds the gain-stage output low, and two PMOS gated by a clean inverter output drive `uv` and `uvd` up with VDD. With VSTOR at 1.8 V, `uv` falls 172 us after VDD passes 0.5 V at tt, 578 us at ss, 0 C, 0.54 V and 10 us at ff, 70 C, 0.66 V (startup bench, sign-off run, extracted leaves). These times hold with `vref` and the `ibias` sink up before VDD rises. From a discharged circuit the hold lasts longer, and at ss, 0 C, 0.54 V it outlasts 578 us. Your system therefore sees `uv` and `uvd` asserted for the hold time after every power-up. Every bench starts from its operating point with VDD at 0 V and `vref` and the `ibias` sink already up, and its 1 ms before the stimulus is for that start.

A dropout re-arms the hold when VDD falls over 200 us, as in the startup bench. A dropout of a few microseconds with a fast fall fails at ss, 0 C, 0.54 V: the hold is not re-armed, and `uv` reads a good rail below the trip for a short time after VDD returns. The startup bench checks 13 cases at every corner:

- power-ups in 1 us at VSTOR 1.8, 1.15 and 0 V;
- dropouts of 1 us, 50 us and 1 ms, each with VDD falling over 200 us;
- power-ups 0.1 ms and 0.4 ms after VDD fell over 200 us and went off;
- VDD ramps of 100 us at VSTOR 1.10 V and 1.19 V, of 1 ms at 1.10 V, and of 10 ms at 1.19 V and 1.35 V.

Below the trip, neither `uv` nor `uvd` may read a good rail once VDD has passed 0.5 V. On the slow ramps and long dropouts that limit is 0.45 V at VSTOR 1.10 V and 0.535 V at 1.19 V.

The hold works down to VDD 0.54 V. At VDD 0.5 V, ss and 0 C, `uv` reaches 0.9 VDD 2.86 us after VDD is back from a 0.1 ms dropout, against 2 us, on the extracted leaves. That is why the stretch row at VDD 0.5 V is missed there.

## Results

Every figure below comes from `signoff run signoff/frost_warden.toml` on the circuits, benches and layout of the commit that carries this table, with the extracted core (`fw_core`), the extracted divider (`fw_divider`, with MH and the kick capacitor) and the extracted deglitch timer (`fw_deglitch`), all with capacitance only, unless the row says otherwise. The run quoted is the sign-off of commit 0264daf, whose circuits, benches and layout this commit keeps. Corners are tt 27 C 0.60 V, ss 0 C 0.54 V with high resistors and capacitors, and ff 70 C 0.66 V with low ones.

| Row | Limit | tt | Worst | Worst corner | Status | Netlist |
|---|---|---|---|---|---|---|
| Falling trip | 1.17 to 1.23 V | 1.2000 V | 1.1928 V, 1.2099 V | ss, ff | met | extracted leaves |
| Hysteresis | 30 to 60 mV | 48.6 mV | 48.0 mV, 49.0 mV | ss, ff | met | extracted leaves |
| Trip shift across VDD 0.54 to 0.66 V | at most 6 mV | 2.54 mV | 4.06 mV | ss | met | extracted leaves |
| Offset sigma, 30 samples at tt | at most 4 mV | 3.01 mV | 3.01 mV | tt | met | extracted core and divider |
| Offset sigma, stretch | at most 2 mV | 3.01 mV | 3.01 mV | tt | missed (stretch) | extracted core and divider |
| Delay on a 1 V/ms ramp | at most 50 us | 37.4 us | 42.5 us | ss | met | extracted leaves |
| VDD current at VSTOR 1.8, 1.30, 1.15, 0.8, 0.4, 0 V | at most 120 nA at tt | 34.3 to 82.1 nA | 82.1 nA | tt, VSTOR 0 V | met | extracted leaves |
| Divider current at VSTOR 1.8 V | at most 60 nA | 40.0 nA | 47.1 nA | ff | met | extracted divider |
| Function, typical and every corner | works = 1 | 1 | 1 | all | met | extracted leaves |
| Function at VDD 0.5 V, stretch | works = 1 | 1 | 0 | ss | missed (stretch) | extracted leaves |
| Function under mismatch, 30 samples a corner (own row) | works = 1 | 1 | 1 | all 90 samples | met | extracted leaves |
| Function with the input PNPs (own row) | works = 1 | 1 | 1 | all | met | extracted leaves |
| Start-up, `uv`, 13 cases (own row) | works = 1 | 1 | 1 | all | met | extracted leaves |
| Start-up, `uvd`, 13 cases (own row) | works = 1 | 1 | 1 | all | met | extracted leaves |
| Headroom at the trip (own row) | at least 0.1 V | 0.225 V | 0.124 V | ss, M1 halves | met | extracted leaves |
| Alpha | at most 0.8 at tt, below 0.9 | 0.734 | 0.734 | tt | met | extracted leaves |
| Alpha under mismatch, 30 samples a corner | below 0.9 | 0.749 | 0.749 | tt, sample 15 | met | extracted leaves |
| Model against transistors, falling trip | at most 5 mV | 0.72 mV | 0.83 mV | ss | met | model and extracted leaves |
| Model falling trip (own row) | 1.17 to 1.23 V | 1.2007 V | 1.1936 V, 1.2098 V | ss, ff | met | model, fitted on the extracted leaves |
| Ripple, one `uv` and one `uvd` edge per crossing, six cases (own rows) | works = 1 | 1 | 1 | all | met | extracted leaves |
| Deglitch time, `uv` rising to `uvd` rising, 1 V/ms (own row) | 80 to 200 us | 139.5 us | 128.1 us, 169.2 us | ff, ss | met | extracted leaves |
| Deglitch time, `uv` falling to `uvd` falling, 1 V/ms (own row) | 80 to 200 us | 183.4 us | 166.8 us, 187.0 us | ss, ff | met | extracted leaves |
| 40 us dip from 1.30 V to 1.10 V, no `uvd` edge (own row) | works = 1 | 1 | 1 | all (`uv` high 49.8 to 63.3 us) | met | extracted leaves |
| 1 ms dip, one rising and one falling `uvd` edge (own row) | works = 1 | 1 | 1 | all | met | extracted leaves |
| Model deglitch time against transistors (own row) | at most 10% | 3.7% | 3.7% | tt | met | model and extracted leaves |

The same run plants two circuit faults on a copy, each in the schematic and the layout, and both are caught. The cross-coupled pair M7 and M8 drawn 21 um wide instead of 18 um fails the alpha row at tt. The output mirror device M10 drawn 30 um wide instead of 20 um gives the comparator a systematic offset (9.0 mV at tt, 12.7 mV at ff, fitted from the faulty copy), which the fit carries into the model, whose falling trip then reads 1.2377 V at ff and fails its own row.

`signoff run signoff/fw_core.toml` judges the drawn core alone: DRC clean in KLayout and Magic, LVS matched with every body terminal, 16,960 um2, and alpha 0.734 at tt, 0.720 at ss and 0.733 at ff on the extracted core. Its planted fault (an M1 well merged with an M2 well) fails LVS.

`signoff run signoff/fw_divider.toml` judges the drawn divider alone: DRC clean in KLayout and Magic, LVS matched (66 units, 4 dummies, MH and the kick capacitor), 7,969 um2, and tap ratios within 0.032% of 1/3 with `uv` low and 0.098% of 17/53 with `uv` high at every corner on the extracted divider. Its planted fault (the tap drawn one unit off) fails LVS.

`signoff run signoff/fw_deglitch.toml` judges the drawn deglitch timer alone: DRC clean in KLayout and Magic, LVS matched, 83.0 um by 64.15 um (5,325 um2), driven by real inverters. Its deglitch time on the extracted cell is 104.0 to 174.1 us rising and 107.9 to 173.4 us falling over tt, ss, ff and fs at 70 C, against 80 to 200 us. `dg` stays below 0.4 mV with `uv` low at ff and fs, 70 C. Its planted fault (the pull-up stack fed from `vdd` directly) fails LVS.

`signoff run signoff/frost_warden_macro.toml` judges the whole macro: DRC clean in KLayout and Magic, LVS matched with every body terminal, the LEF check passed, 35,823 um2, and the function bench works at every corner on the whole flat extraction.

The six ripple benches put 20 mV p-p of square ripple on VDD or 30 mV p-p on VSTOR, at 10 kHz, 100 kHz or 1 MHz, on 10 V/s ramps in both directions, and count `uv` and `uvd` edges against half the DC supply. Without the kick capacitor, ff with 100 kHz on VDD gave three edges within 7.5 us. With it, each case gives exactly one `uv` edge and one `uvd` edge per crossing at every corner. Each bench finds its corner's trips without ripple first and ramps only through a band around them, with 0.25 ms past each band for the `uvd` edge. The longest, 1 MHz on VSTOR, takes about 8 min of CPU and sets most of the sign-off's 15 min on 8 cores.

The figures below come from runs outside CI and gate nothing.

| Run | Figure | Netlist |
|---|---|---|
| `make offset-corners`, 30 samples at ss 0 C 0.54 V | offset sigma 3.13 mV | extracted core |
| `make offset-corners`, 30 samples at ff 70 C 0.66 V | offset sigma 2.85 mV | extracted core |
| `make crossings`, ss 0 C 0.54 V and ff 70 C 0.54 V, each with high and low resistors | every block works and every row holds, worst delay 33.8 us, worst headroom 0.125 V | schematic |
| `make delay-sweep` on commit 2753657, before the hold and the deglitch timer, model delay at 1 V/ms against the transistors | within 1% at every corner | model and extracted core |
| `make delay-sweep` on commit 2753657, model delay at 100 V/s against the transistors | about a third short | model and extracted core |

The sweep was not run again on the current circuit, and its 10 V/ms transistor figures are withdrawn; the datasheet's section "Delay against ramp rate" says why.

ngspice drops the temperature coefficient of res_xhigh_po, so the divider current is simulated without it. Counted by hand from the kit's coefficients, the worst divider current is 53.2 nA (low resistors, 70 C, `uv` high), which is still under the 60 nA limit.

![The frost_warden macro, divider below, core in the middle and deglitch timer at the top](doc/frost_warden_layout.png)

## Running it

You need the tools of this machine kind where they lie: ngspice 45, OpenVAF, Magic and Netgen with the SKY130 PDK under `PDK_ROOT`, KLayout, Python 3 with `venv`, GNU make, and the sign-off command `signoff`. The project needs `signoff` for every row of the specification. Its verdict is its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Run the tests of the measurement code:

```
make check
```

Draw the core, the divider and the macro, and run the monitor (the function and trip benches at the typical corner, on the extracted leaves):

```
make layout
make demo
```

The Python environment in `build/venv` (numpy, scipy, pytest, matplotlib) is made by the first of these. `make sim BENCH=delay CORNER=ss_0C_0v54` runs one bench at one corner, `make signoff` runs the whole sign-off of the monitor, and `.ci/run` is what CI runs. Outside CI, `make blocks` runs the block decks that the design notes quote, `make crossings` runs each block's shortest bench at the crossings of the specification's ranges, `make offset-corners` runs the offset bench with samples at ss and ff, `make layout-plot` redraws the layout pictures, `make ripple` runs the six ripple benches at the three corners, `make startup-corners` runs the startup bench at fs and sf at both ends of the supply and temperature ranges, `make datasheet-plots` redraws the plots of `doc/datasheet.md` and their table from the last sign-off run (`SIGNOFF_RUN=folder` names another run), `make model-cards` copies the model cards fitted in that run into `model/cards/`, and `make delay-sweep` runs the model over ramp rates from 1 V/s to 10 V/ms at the three corners with transistor anchors and writes `doc/data/delay_sweep.csv` and `doc/delay_sweep.png`, failures included.

## Benches

Each bench is a plain ngspice deck in `benches/`. It feeds the monitor through real source impedances (VSTOR through 1 kOhm, `vref` through 100 kOhm, `ibias` from an nfet_01v8 mirror whose diode takes 5 nA, `uv` loaded with 20 fF), writes an ASCII raw record, and `benches/measure.py` turns the record into figures. A deck marks in two extra sources the level that `uv` must have in each phase and the windows to measure in. `benches/frame.spice` runs them with gear integration at tightened tolerances (design note "Non-physical jumps in the monitor benches"). The measurement prints no figure when any node leaves -0.1 to 1.9 V, when `ibias` is below 0.1 V in a settled phase, or when `uv` is not at the expected level (the function and startup benches print `works = 0` for a wrong level or a wrong count of edges).

| Bench | Drives | Prints |
|---|---|---|
| trip | power-up at VSTOR 1.8 V, then 10 V/s down through the trip and back up | falling_trip, rising_trip (V), hysteresis (mV) |
| supply | a falling 10 V/s ramp at VDD 0.54 V and again at 0.66 V | trip_shift (mV) |
| delay | a 10 V/s ramp for the static trip, then a 1 V/ms ramp | trip_delay (us) |
| offset | fw_core alone, each input through 12 divider units, a 5 V/s ramp on the tap | input_offset (mV) |
| current | VSTOR held at 1.8, 1.30, 1.15, 0.8, 0.4 and 0 V, each reached from above | vdd_current, divider_current (nA) |
| alpha | fw_core at balance, an AC current into each internal node in turn | alpha, vb |
| function | power-up at VSTOR 1.8 V and 1.0 V, then 1.8 V to 0 V and back at 1 V/ms | works, falling_vstor, rising_vstor (V), deglitch_rise, deglitch_fall (us) |
| function_pnp | the function bench with the kit's vertical PNP at each input source | works |
| startup | thirteen power-up, dropout and slow-ramp runs, each from the operating point with VDD at 0 V, each with the VDD from which no good rail may show | works (`uv`), uvd_works, startup_time (us), valid_vdd (V) |
| dip | VSTOR dips from 1.30 V to 1.10 V of 40 us and of 1 ms | short_works, long_works, uv_high_time (us) |
| headroom | fw_core alone at its trip point, reached by a 5 V/s ramp on the tap | vb, headroom, limiter_drop (V) |
| divider_ratio | fw_divider alone, VSTOR at 1.8 V with `uv` low and then high | tap_ratio_low, tap_ratio_high, tap_error_low, tap_error_high (%) |
| ripple_vdd_10k to ripple_vstor_1m | the trips found without ripple, then square ripple on VDD (20 mV p-p) or VSTOR (30 mV p-p) at 10 kHz, 100 kHz or 1 MHz on 10 V/s ramps through a band around each trip | works (`uv` and `uvd`), falling_edges, rising_edges, most_edges, uvd_most_edges, falling_vstor, rising_vstor (V) |
| model | a command bench: block runs of the divider, the core and the deglitch timer, the model fit, OpenVAF, and the model and the transistors on one 10 V/s falling ramp | trip_error (mV), model_trip (V), deglitch_error (%), the fitted parameters |

The alpha and headroom benches read inner nets through `let` vectors, because the extracted core spells them differently from the schematic. The model bench (`benches/model_bench.py` with its decks in `benches/model/`) reads the simulated netlists that the sign-off tool hands it, brings `pre` of `fw_core` out as a port in a copy of the core, and fits the model with `model/fit.py`.

## Files

| Folder | Contents |
|---|---|
| circuits/ | one hand-written subcircuit a file, with fw_core and the top frost_warden |
| benches/ | ngspice decks, their shared frames, the measurement code, the bench list that both monitor configurations include, the block decks in benches/blocks/, and the startup run at skewed corners |
| model/ | the Verilog-A model, its parameter fit, and the cards fitted at the three corners |
| layout/ | the Magic scripts that draw fw_core, fw_divider, fw_deglitch and the top cell frost_warden, the box and via procedures that they share, and the script of their pictures |
| signoff/ | the locked limits, the five configurations and the list of open items |
| tests/ | pytest for the measurement code, and the planted faults in tests/faults/ |
| doc/ | the datasheet with its plots and their script, the design review table, the design notes and the layout picture |

## Status

The whole monitor, with `uv` and the deglitched `uvd`, works on transistors at every corner and under mismatch, with every block drawn and extracted. Every locked row and every own row is measured and met, the model's included. The power-up hold counts only once a replica of the comparator's tightest branch conducts, and no VDD ramp from 1 us to 10 ms and no dropout from 1 us to 1 ms with VDD falling over 200 us in the startup bench shows a good rail below the trip (design note "Power-up hold keyed to VDD"). A dropout of a few microseconds with a fast fall fails at ss, 0 C, 0.54 V, as the section Start-up says. The macro has its GDS and LEF and passes DRC, LVS and the LEF check whole, at 35,823 um2 of 36,000. All five configurations end in SIGNOFF PASS.

`signoff/pending` lists what is still open: the two stretch rows (offset sigma 3.01 mV against 2 mV, and the function at VDD 0.5 V at ss), and the over-voltage channel and the VSTOR-domain power-good, which are not built. The macro leaves 177 um2 for them within 36,000 um2.

Known costs, which no row judges: at ff, 70 C the wide hold pull-ups leak, and the VDD current with VSTOR at 1.8 V is 193 nA, against 49 nA before the hold repair. Under mismatch the falling deglitch time spreads with a sigma of 21 to 25 us and exceeds 200 us in 19 of 90 samples. The datasheet gives both. The datasheet is `doc/datasheet.md`.
