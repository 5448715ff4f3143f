Design review
=============

The plan was reviewed before any circuit work, and again after the first circuits, by working concrete cases through it at the worst corner. Each finding that held is listed below with the test or run that now covers it. The rows named in the last column are rows of ``signoff/frost_warden.toml`` (the locked rows and the project's own), and every bench is run by ``signoff run`` in CI. Figures in the table are on the schematic. Those of the present circuits come from ``signoff run signoff/frost_warden.toml``, those of the first cut from the same run on the first cut, and the junction and PNP currents of R2-1 from block runs of the preamplifier outside the project's benches, whose decks were not kept.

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
     - Every PMOS is a pfet_01v8_lvt, and M0 has a W/L of 1.5 (at 1.0, `vb` fell to 0.099 V at ss, 0 C, 0.54 V).
     - The alpha bench prints `vb` and gmb/gm at every corner. Every bench withholds its figure when `vb` (the ``ibias`` pin) is below 0.1 V in a settled phase (``test_low_bias_gives_no_figure``).
   * - DR2
     - An ideal 5 nA sink lets `vb` go below ground in simulation while the pair keeps its current, so no row sees DR1.
     - Hides a blocking fault
     - Every bench draws ``ibias`` through an nfet_01v8 mirror whose diode takes 5 nA (``benches/frame.spice``).
     - Every bench, with the `vb` check of DR1.
   * - DR3
     - With the lvt mismatch coefficient, a pair of 100 um2 a side gives 4.8 mV of offset sigma at tt.
     - Misses a row
     - About 350 um2 of gate a side in two halves, 72 um2 in M3 and M5, 100 um2 in M9 and M10.
     - Row ``offset_sigma`` (30 fixed-seed samples at tt), and the same bench with 30 samples at ss and at ff outside CI (``make offset-corners``: 3.47 mV at ss, 3.06 mV at ff, schematic).
   * - DR4
     - Large input devices load the tap and the internal nodes, which eats the delay margin.
     - Margin risk
     - Pair 2 x 15 nA, output branches 2 x 9 nA, 0.35 um divider units.
     - Row ``delay`` at every corner, on the schematic until the core is drawn.
   * - DR5
     - A non-tailed pair has no current bound as VSTOR falls, and at VSTOR 0 V the total passes 120 nA.
     - Misses a row
     - One series limiter shared by both pair sides bounds the pair current (R2-2 gives why it is shared), and the current bench reads VSTOR at 1.8, 1.30, 1.15, 0.8, 0.4 and 0 V. The worst figure is 84.2 nA at VSTOR 0 V.
     - Row ``vdd_current`` at all six points.
   * - DR6
     - A gain-stage load in the `vdd` well copies M0 badly across supply, which moves the trip by about 7 mV.
     - Misses a row
     - M12 has its body on `vref` and is a scaled copy of M0 and its series device, and M11 is 16/1.
     - Row ``supply_shift`` at every corner.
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
     - The limiter is shared by both sides, so the junction current is drawn from the common source node and the rest still flows through M1. The kit's vertical PNP, attached at each input source, carries under 2 nA there.
     - Own row ``function_pnp`` (the function bench with the kit's pnp_05v5 at each input source, every corner), and the current bench at VSTOR 0 V.
   * - R2-2
     - Per-side limiters at 1.5 times the balance current cut the pair's transconductance to about a third, so the offset sigma was 5.39 mV at tt and the limiter mismatch reached the input multiplied by about six.
     - Misses a row
     - One shared limiter. A differential input leaves the common source node still, so the pair keeps its full transconductance and the limiter mismatch is common to both sides. The offset sigma is 3.27 mV and the worst delay 42.9 us. The alpha bench now injects its AC current into the internal nodes, because a one-sided input drive reads a common-mode share once the sources are joined.
     - Rows ``offset_sigma`` and ``delay``, and the offset bench at ss and ff outside CI (``make offset-corners``: 3.47 and 3.06 mV).

Changes to the plan
-------------------

The circuits differ from the reviewed plan in the points below. Each follows from a case above or from a design note.

- Both pair sides share one series limiter Ms (72/4) on a common source node, in place of one limiter a side (R2-1, R2-2).
- Ms, M0s and M12s have their bodies on `vdd`. The preamplifier has no `vref` port, so M0s follows the limiter to stay its exact copy. M0 and M12 keep their bodies on `vref`.
- M0 is 15/7.5 (W/L 2), M11 is 16/1 and M13 is an nfet_01v8_lvt, for the headroom and delay faults in the design notes.
- The alpha bench injects an AC current into each internal node, because a one-sided input drive reads a common-mode share once the sources are joined.
- Every bench holds its stimulus for 2.5 ms after power-up while `vb` settles.
