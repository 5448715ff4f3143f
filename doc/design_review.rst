Design review
=============

The plan was reviewed before any circuit work, after the first circuits, and again before the core was drawn, by working concrete cases through it at the worst corner. Each finding that held is listed below with the test or run that now covers it. The rows named in the last column are rows of ``signoff/frost_warden.toml`` (the locked rows and the project's own) of ``signoff/fw_core.toml`` or of ``signoff/fw_deglitch.toml``, and every bench is run by ``signoff run`` in CI. Unless a cell says otherwise, a figure in the rows up to R4-5 comes from ``signoff run signoff/frost_warden.toml`` on the circuits of that time, with the extracted core and the divider on the schematic, before the divider was drawn. Block figures come from ``make blocks`` and the crossings from ``make crossings``, both on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A long pfet_01v8 needs 0.75 V of gate drive for 5 nA at tt and 0.84 V at ss and 0 C, so `vb` would sit below ground at 0.54 V and the trip and delay move far out.
     - Blocks the design
     - Every PMOS is a pfet_01v8_lvt, and M0 has a W/L of 5 (23.75/4.75). A copy of M0 at W/L 1 in the bias deck gives 0.096 V at ss, 0 C, 0.54 V, the present M0 0.149 V.
     - The alpha and headroom benches print `vb` at every corner (0.148 V at ss on the extracted core), and the bias deck prints gmb/gm. Every bench withholds its figure when `vb` (the ``ibias`` pin) is below 0.1 V in a settled phase (``test_low_bias_gives_no_figure``).
   * - DR2
     - An ideal 5 nA sink lets `vb` go below ground in simulation while the pair keeps its current, so no row sees DR1.
     - Hides a blocking fault
     - Every bench draws ``ibias`` through an nfet_01v8 mirror whose diode takes 5 nA (``benches/frame.spice``).
     - Every bench, with the `vb` check of DR1.
   * - DR3
     - With the lvt mismatch coefficient, a pair of 100 um2 a side gives 4.8 mV of offset sigma at tt.
     - Misses a row
     - About 340 um2 of gate a side in two halves, 72 um2 in M3 and M5, 100 um2 in M9 and M10.
     - Row ``offset_sigma`` (30 fixed-seed samples at tt, 2.98 mV on the extracted core), and the same bench with 30 samples at ss and at ff outside CI (``make offset-corners``: 3.13 mV at ss, 2.85 mV at ff, extracted core).
   * - DR4
     - Large input devices load the tap and the internal nodes, which eats the delay margin.
     - Margin risk
     - Pair 2 x 15 nA, output branches 2 x 9 nA, 0.35 um divider units, and later a small lvt M11 (R3-4).
     - Row ``delay`` at every corner on the extracted core (41.9 us worst, at ss).
   * - DR5
     - A non-tailed pair has no current bound as VSTOR falls, and at VSTOR 0 V the total passes 120 nA.
     - Misses a row
     - One series limiter shared by both pair sides bounds the pair current (R2-2 gives why it is shared), and the current bench reads VSTOR at 1.8, 1.30, 1.15, 0.8, 0.4 and 0 V. The worst figure is 78.4 nA at VSTOR 0 V.
     - Row ``vdd_current`` at all six points, and ``benches/blocks/pnp.spice`` for the PNP collector current that the datasheet states.
   * - DR6
     - A gain-stage load in the `vdd` well copies M0 badly across supply, which moves the trip by about 7 mV.
     - Misses a row
     - M12 has its body on `vref` and is a scaled copy of M0 and its series device, and M11 is an nfet_01v8_lvt of 8/0.5 (W/L 16).
     - Row ``supply_shift`` at every corner (4.09 mV worst, at ss).
   * - DR7
     - The divider model has DC solutions with units at hundreds of volts, and the hysteresis loop is bistable inside its band.
     - Margin risk
     - Every bench reaches each reading from a known side in one transient, sets nodesets on ``tap``, ``hyst`` and ``ref``, and prints no figure when a node leaves -0.1 to 1.9 V or `uv` is not at the level that the phase expects.
     - ``benches/measure.py`` and its tests with an unphysical node, a low bias and a wrong output level.
   * - DR8
     - MH already conducts at `uv` = VDD/2, which shifts the offset reading.
     - Minor
     - The offset bench drives ``fw_core`` alone, each input through 12 divider units, with MH and 20 fF as its load.
     - The offset bench.
   * - DR9
     - A 10 V/s function sweep would be 360 ms of simulated time.
     - Minor
     - The function bench ramps at 1 V/ms.
     - The CI time of a whole run.
   * - R2-1
     - At ff, 70 C, 0.66 V and low VSTOR the forward-biased M1 source junction, and in silicon its vertical PNP, draws the current of a per-side limiter and starves the M1 channel, so `uv` reports a collapsed rail as good. With per-side limiters the current bench showed `uv` low at VSTOR 0 V at that corner.
     - Blocks the design
     - The limiter is shared by both sides, so the junction current is drawn from the common source node and the rest still flows through M1. With the tap pulled to 0 V through 10 MOhm at ff, the low-tap deck gives 21.6 nA in M1 against 3.3 nA in M2.
     - Own row ``function_pnp`` (the function bench with the kit's pnp_05v5 at each input source, every corner), the current bench at VSTOR 0 V, and ``benches/blocks/low_tap.spice``.
   * - R2-2
     - Per-side limiters at 1.5 times the balance current cut the pair's transconductance to about a third, so the offset sigma was 5.39 mV at tt and the limiter mismatch reached the input multiplied by about six.
     - Misses a row
     - One shared limiter. A differential input leaves the common source node still, so the pair keeps its full transconductance and the limiter mismatch is common to both sides. The alpha bench injects its AC current into the internal nodes, because a one-sided input drive reads a common-mode share once the sources are joined.
     - Rows ``offset_sigma`` and ``delay``, and the offset bench at ss and ff outside CI (``make offset-corners``).

   * - R3-1
     - Power-up reports a good rail that is not there. Without a hold, the startup bench shows `uv` below half VDD for 79 us after a 1 us VDD ramp at VSTOR 1.15 V at ss, 0 C, 0.54 V, 34 us at VSTOR 0 V and 30 us after a 50 us dropout (schematic, with the hold taken out for the run).
     - Blocks the design
     - The power-up hold ``fw_hold`` clamps the gain-stage output low and pulls `uv` up until a `vb`-biased timer has charged (540 us at ss, 325 us at tt, 11 us at ff). A PMOS from the timer to `vdd` discharges the timer when VDD drops out. Every bench now holds its stimulus 1 ms after power-up instead of 2.5 ms.
     - Own row ``startup`` at every corner (seven runs from the operating point with VDD at 0 V, including power-ups 0.1 ms and 0.4 ms after VDD went off), and the function bench, which expects `uv` high from the moment VDD is back at VSTOR 1.0 V, under mismatch in the own row ``function_mismatch``.
   * - R3-1a
     - The first hold re-armed badly. On the first drawn core the function bench's power-up 0.1 ms after VDD went off read a good rail for 8 us at ss, and in three of 30 mismatch samples at ss the extracted core read one for 2 to 6 us after the 50 us VDD ramp.
     - Blocks the design
     - The discharge device runs from the timer to `vdd`, so it leaks nothing once the timer is charged and can be made wide (40/1), and the inverter PMOS that drives the clamp was made four times stronger. The design note "Power-up hold" records each sizing case.
     - Own rows ``startup`` and ``function_mismatch`` (all 90 samples work on the extracted core).
   * - R3-2
     - The operating-point figures of the notes had no bench, so no row would see a device leave saturation at a corner.
     - Margin risk
     - A headroom bench holds ``fw_core`` at its trip point and prints `vb`, the least drain-source voltage of the pair halves, M4, M6, M10 and M12, and the drop across Ms. The block decks that the notes quote are committed under ``benches/blocks/`` with ``make blocks``. M0 was raised to W/L 5 with the series devices doubled, which lifts `vb` at ss from 0.113 V to 0.148 V.
     - Own row ``headroom`` at every corner (0.124 V worst, the M1 halves at ss, extracted core), and ``make blocks``.
   * - R3-3
     - The input stage is called non-tailed although its sources share a series device.
     - Minor
     - Ms is one triode series device shared by both sides. It drops 33 mV at ss, 0 C, 0.54 V and 59 mV at ff, 70 C, 0.66 V at the trip (headroom bench, extracted core), and bounds the pair current near 1.25 times its balance value as VSTOR falls. The README says so.
     - The ``limiter_drop`` figure of the headroom bench.
   * - R3-4
     - The drawn core adds well and wiring capacitance that the schematic lacks, and the schematic delay at ss was 42.9 us against the plan's 40 us.
     - Margin risk
     - M11 became an nfet_01v8_lvt of 8/0.5, which unloads `pre` and lowers the gain-stage threshold, so the schematic delay at ss fell to 37.1 us at one finger a device and to 33.7 us once the devices were folded into fingers. The core was then redrawn compactly (17,262 um2 against about 36,800 um2 for the first drawing).
     - Row ``delay`` on the extracted core (36.5 us at tt, 41.9 us at ss, 31.8 us at ff).

   * - R3-5
     - Once the core was simulated from its layout, the function bench with PNPs attached them to a net name that the extracted core spells differently (``xpre_source``), so the row ran with the PNP emitters on a floating node.
     - Hides a fault
     - The bench instantiates the divider and the core directly, so that the sign-off tool maps the inner net of the extracted core, and the alpha and headroom benches read inner nets through `let` vectors for the same reason.
     - Own row ``function_pnp`` at every corner, with the PNPs on the extracted core's source node.

   * - R4-1
     - With its one pole at ``pre``, the first model answered a 10 V/ms ramp in 16.7 us against 34.5 us for the transistors at tt, and a second fit of the same pole still gave 20.2 us. The transistors' delay is a near-fixed lag set by the preamplifier's side nodes, which a slewing ``pre`` node does not reproduce.
     - Margin risk
     - The pole sits on the input drive ahead of the tanh transconductance, and its value is fitted to the core's own delay on a falling tap ramp of a third of 1 V/ms. The design note "Pole of the behavioural model" records the three attempts.
     - ``make delay-sweep``: the model is within 1% of the transistors at 1 V/ms at every corner, 12 to 25% long at 10 V/ms, and a third short at 100 V/s, each recorded in ``doc/data/delay_sweep.csv``.
   * - R4-2
     - On a design with a systematic offset, the admittance of the held ``pre`` node read with both inputs at ``vref`` showed negative capacitance, so the fit refused the fault copy at tt and ff.
     - Hides a fault
     - The admittance is read at the balance point that the transconductance sweep finds.
     - The fault ``wide_output_mirror.patch`` of ``frost_warden.toml``, which needs the model bench to fit the faulty core, and ``test_output_admittance_refuses_an_inductive_or_negative_node``.
   * - R4-3
     - A model that matches the transistors' trip in the same run cannot see a fault that moves both.
     - Hides a fault
     - The model's own falling trip has a row of 1.17 to 1.23 V at every corner, and M10 drawn 30 um wide instead of 20 um is planted as a circuit fault that moves the fitted offset.
     - Own row ``model_trip`` with the fault ``wide_output_mirror.patch`` (1.2377 V at ff under the fault), and the locked row ``model_agreement`` (0.89 mV worst).
   * - R4-4
     - A DC sweep of the model inside the hysteresis band jumped to the ``uv``-high state 10 mV early, and the first hold timer of the model had no DC level and released 437 us late.
     - Minor
     - The model's static trip is read on a 0.1 V/s ramp, the transistors' on a 1 V/s ramp, and the hold timer has a leak to ``vss`` and a dropout path that carries no current below ``vdd``. The design notes "Static trip of the model from a DC sweep" and "Power-up hold of the model released late" give the figures.
     - ``make delay-sweep``, and the model bench, which prints ``model_startup_us`` beside ``transistor_startup_us`` (284 us against 286 us at tt).
   * - R4-5
     - The function bench with PNPs counted one kit PNP a side, but the kit's PNP saturation current follows the emitter perimeter, and the source junctions of a side have eight devices' worth of it.
     - Margin risk
     - The bench and the PNP block deck both carry eight separate devices a side. The datasheet states the collector current (14.6 nA at ff and VSTOR 0 V, schematic).
     - Own row ``function_pnp`` at every corner on the extracted core, and ``benches/blocks/pnp.spice`` (``make blocks``).
   * - R5-0
     - At ff, 70 C, 0.66 V, 20 mV p-p of square ripple at 100 kHz on VDD with VSTOR falling at 10 V/s gave three `uv` edges within 7.5 us (extracted core), because the resistive hysteresis reaches the comparator through the tap's 10 MOhm and about 1 pF.
     - Misses a requirement of the target system
     - A 5 by 5 um MIM kick capacitor from `uv` to `ref` in ``fw_divider`` steps `ref` by 20 to 29 mV within 2 us of an edge at ff (16 mV at ss as `uv` rises) and decays through Rcomp while MH takes over. The design note "Supply ripple" gives the runs.
     - Own rows ``ripple_vdd_10k``, ``ripple_vdd_100k``, ``ripple_vdd_1m``, ``ripple_vstor_10k``, ``ripple_vstor_100k`` and ``ripple_vstor_1m`` at every corner in the sign-off of frost_warden.toml, on the extracted core and divider.

   * - R6-1
     - Leakage into the deglitch node beats its sink at 70 C: in a schematic sketch `dg` stalled at 0.42 to 0.63 V with `uv` low at ff and fs, 70 C.
     - Blocks the design
     - No lvt PMOS faces `dg` alone: the pull-up switch sits at the top of its copy stack with its inner node held at ``vss`` while `uv` is low, and the preset is 0.42/4 with its inner node held at ``vss``. The settled leakage into `dg` is 8.5 pA at ff and 8.8 pA at fs, 70 C, on the schematic.
     - Row ``dg_low`` of ``signoff/fw_deglitch.toml`` at ff and fs, 70 C (0.38 mV and 0.25 mV, extracted cell), and ``deglitch_fall`` there (173.4 us and 107.9 us).
   * - R6-2
     - A PMOS preset cannot lift the deglitch node on a 1 us VDD ramp, so `uvd` read good for about 5 us at ss.
     - Blocks the design
     - `uvd` is forced high during the hold by Muf in the core, a W 16 L 0.5 PMOS gated by `released`, which the MIM Cb holds low on a fast ramp, as Mu drives `uv`; the timer's own Mf forces its trigger meanwhile and the preset lifts `dg` to VDD. Mf alone, through the trigger, left `uvd` at 0.11 V at VDD 0.5 V at ss; the attempts inside the timer are in the design note "Power-up hold keyed to VDD". The capacitor's bottom plate is on ``vss``, not on ``vdd`` as planned, because on ``vdd`` a dropout drove `dg` to -0.37 V at ss (design note "Deglitch node below ground on a dropout").
     - Own row ``startup_uvd`` at every corner (`uvd` in all 13 startup cases, extracted leaves).
   * - R6-3
     - The power-up hold lets go on VDD ramps as slow as its own timer (fs, 27 C, 100 us ramp: `uv` good for 19 us up to VDD 0.539 V).
     - Misses the startup row's intent
     - The timer is held at ``vss`` until a replica of the pair and output-mirror branches carries 22% of its current, and Mh, Mu and Muf take clean inverter outputs (design note "Power-up hold keyed to VDD", which also gives the mismatch cases that set the replica's sizes).
     - Own rows ``startup`` and ``startup_uvd`` at every corner: 100 us ramps at VSTOR 1.10 V and 1.19 V, a 1 ms ramp at 1.10 V, a 10 ms ramp at 1.19 V, and dropouts of 1 us (1.10 V) and 1 ms (1.19 V), with no good rail once VDD has passed 0.45 V and 0.535 V. ``make startup-corners`` runs the same bench at fs and sf, outside CI.
   * - R6-4
     - A 40 us dip holds `uv` high for 48 to 64 us, longer than a 50 us minimum deglitch time.
     - Misses a row
     - The window is 80 to 200 us for both edges, with the per-corner budget written in ``circuits/fw_deglitch.spice``.
     - Own rows ``dip_short`` (no `uvd` edge, `uv`'s high time printed beside) and ``dip_long`` at every corner in the sign-off of frost_warden.toml, and ``deglitch_rise`` and ``deglitch_fall`` there and in ``signoff/fw_deglitch.toml``.
   * - R6-5
     - Copies with their bodies on ``vdd`` move with VDD, and an lvt PMOS threshold spreads the deglitch time from 5 to 128 us.
     - Misses a row
     - Three stacks of four exact copies of M0s and M0 (M0 bodies on ``vref``), and trigger levels set by NMOS devices referred to ``vss`` with a copy-stack load.
     - Rows ``deglitch_rise`` and ``deglitch_fall`` of ``signoff/fw_deglitch.toml`` at tt, ss, ff and fs, 70 C (104 to 174 us and 108 to 173 us, extracted cell), and of frost_warden.toml at tt, ss and ff. Under mismatch the falling time spreads more than the row judges (see the datasheet's section on `uvd`).
   * - R6-6
     - README and datasheet stated deglitch time, hold time, dropout re-arm, bias range, 10 V/ms delay, `vref` sequencing and `uv` load beyond their runs' conditions.
     - Misleads a user
     - Statements name their conditions and failing cases.
     - No test; documents only.

Crossings
---------

``make crossings`` runs each block's shortest bench once, outside CI, at the crossings that the specification's ranges allow (schematic). No block stops working and no row is missed there.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Bench and figure
     - ss 0 C 0.54 V, resistors high
     - ff 70 C 0.54 V, resistors low
     - ss 0 C 0.54 V, resistors low
     - ff 70 C 0.66 V, resistors high
   * - bias: `vb` (at least 0.1 V)
     - 0.149 V
     - 0.463 V
     - 0.149 V
     - 0.590 V
   * - bias: pair current a side
     - 13.9 nA
     - 16.5 nA
     - 13.9 nA
     - 17.3 nA
   * - alpha (below 0.9)
     - 0.718
     - 0.733
     - 0.718
     - 0.735
   * - gain: M10 headroom at the threshold
     - 193 mV
     - 327 mV
     - 193 mV
     - 446 mV
   * - gain: `uv` rising and falling delay
     - 3.18 and 3.39 us
     - 2.04 and 2.70 us
     - 3.18 and 3.39 us
     - 2.52 and 2.82 us
   * - divider: falling trip, hysteresis, current at 1.8 V
     - 1.1996 V, 46.2 mV, 34.8 nA
     - 1.1997 V, 46.6 mV, 47.1 nA
     - 1.1996 V, 45.9 mV, 47.1 nA
     - 1.1997 V, 46.9 mV, 34.8 nA
   * - startup: works, start-up time
     - 1, 509 us
     - 1, 11 us
     - 1, 418 us
     - 1, 14 us
   * - function: works
     - 1
     - 1
     - 1
     - 1
   * - headroom (at least 0.1 V)
     - 0.125 V
     - 0.215 V
     - 0.125 V
     - 0.216 V
   * - trip: falling trip, hysteresis
     - 1.1929 V, 47.5 mV
     - 1.2077 V, 48.1 mV
     - 1.1930 V, 47.0 mV
     - 1.2094 V, 48.5 mV
   * - delay (at most 50 us)
     - 33.8 us
     - 26.3 us
     - 30.8 us
     - 29.9 us

ngspice drops the temperature coefficient of res_xhigh_po, so the resistor crossings move the divider only with the resistor corner.

Changes to the plan
-------------------

The circuits differ from the reviewed plan in the points below. Each follows from a case above or from a design note.

- Both pair sides share one series limiter Ms (144/4) on a common source node, in place of one limiter a side (R2-1, R2-2). It bounds the pair near 1.25 times its balance current, not 1.5 times, because it was widened with M0s when M0 went to W/L 5.
- Ms, M0s and M12s have their bodies on `vdd`. The preamplifier has no `vref` port, so M0s follows the limiter to stay its exact copy. M0 and M12 keep their bodies on `vref`.
- M0 is 23.75/4.75 (W/L 5), far from the plan's W/L of 1, to keep `vb` at 0.148 V at ss. At ff, 70 C the pair then carries 17.4 nA a side at balance instead of 15 nA. M11 is an nfet_01v8_lvt of 8/0.5 and M13 an nfet_01v8_lvt.
- ``fw_hold`` has the ports ``vdd vss vb out uv``, one more than the plan, because its PMOS Mu pulls `uv` up directly (R3-1).
- The dummies that close the cross-quad rows sit in their own `vdd` wells with every terminal on `vdd`, not inside the input wells, which keeps their well capacitance off `tap` and `ref`.
- The alpha bench injects an AC current into each internal node, because a one-sided input drive reads a common-mode share once the sources are joined.
- Every bench holds its stimulus 1 ms after power-up, past the power-up hold.
- The model's one pole is on the input drive ahead of the transconductance, and ``pre`` has no capacitance in the model (R4-1). The model also carries the bias diode on ``ibias``, the two levels of the VDD current and the power-up hold, which the plan did not list.
