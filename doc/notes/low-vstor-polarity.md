# Wrong output at low VSTOR when fast and hot

With per-side limiters, at ff, 70 C and 0.66 V, `uv` fell back low once VSTOR was below about 0.5 V, so a collapsed rail was reported as good. The current bench showed it at VSTOR 0 V.

## Cause

The tap sits near 0.15 V there, which forward-biases the M1 source junction by about 0.5 V. That junction drew about 12 nA out of the roughly 21 nA that the M1 limiter could pass, so the M1 channel carried less than M2 and `pre` fell. In silicon the vertical PNP formed by the source, the n-well and the substrate adds a collector current on the same path.

## Fix

With the shared limiter, the junction current is drawn from the common source node, and the current that remains still flows mostly through M1, whose well is the more forward-biased. At ff, 70 C and 0.66 V with the tap pulled to 0 V through 10 MOhm, M1 carries 20.8 nA against 3.5 nA in M2, and `pre` stays at VDD. The function bench also runs with the kit's vertical PNP attached at each input source (bench function_pnp), at every corner.

## Runs

The failure was seen in the current bench of the first cut (`signoff run`, schematic, ff_70C_0v66). The junction and channel currents come from block runs of the preamplifier with the tap pulled to 0 V through 10 MOhm, outside the project's benches (schematic, decks not kept).
