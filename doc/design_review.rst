Design review
=============

The plan was reviewed before any circuit work, and again after the first circuits, by working concrete cases through it at the worst corner. Each finding that held is listed below with the test or run that now covers it. The rows named in the last column are rows of ``signoff/frost_warden.toml`` (the locked rows and the project's own), and every bench is run by ``signoff run`` in CI.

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
     - Row ``offset_sigma`` (30 fixed-seed samples at tt). The same bench with samples at ss and 0 C has not been run yet.
   * - DR4
     - Large input devices load the tap and the internal nodes, which eats the delay margin.
     - Margin risk
     - Pair 2 x 15 nA, output branches 2 x 9 nA, 0.35 um divider units.
     - Row ``delay`` at every corner, on the schematic until the core is drawn.
   * - DR5
     - A non-tailed pair has no current bound as VSTOR falls, and at VSTOR 0 V the total passes 120 nA.
     - Misses a row
     - A series limiter bounds the pair current (see R2-2 for its present form), and the current bench reads VSTOR at 1.8, 1.30, 1.15, 0.8, 0.4 and 0 V.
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
