# Wrong output at low VSTOR when fast and hot

With per-side limiters, at ff, 70 C and 0.66 V, `uv` fell back low once VSTOR was below about 0.5 V, so a collapsed rail was reported as good.

## Cause

At low VSTOR the tap falls far below the common source node, which forward-biases the M1 source junction. With a limiter in each side, that junction current came out of the current that the M1 limiter could pass, so the M1 channel carried less than M2 and `pre` fell. In silicon the vertical PNP formed by the source, the n-well and the substrate adds a collector current on the same path.

## Fix

With the shared limiter, the junction current is drawn from the common source node, and the current that remains still flows mostly through M1, whose well is the more forward-biased. The function bench also runs with the kit's vertical PNP attached at each input source (bench function_pnp), at every corner.

With the tap pulled to 0 V through 10 MOhm and ref at the reference, the pair reads as below.

| Figure | tt 27 C 0.60 V | ss 0 C 0.54 V | ff 70 C 0.66 V |
|---|---|---|---|
| M1 channel current | 32.8 nA | 34.7 nA | 23.6 nA |
| M2 channel current | 1.43 nA | 2.22 nA | 3.10 nA |
| M1 well current (through the pull-down) | 1.96 nA | 0.13 nA | 12.8 nA |
| Ms current | 36.2 nA | 37.1 nA | 39.6 nA |
| Common source node above the tap | 0.461 V | 0.449 V | 0.410 V |
| `pre` below `vdd` | 0.002 mV | 0.001 mV | 0.037 mV |

## Runs

The currents come from `benches/blocks/low_tap.spice` (`make blocks`, schematic), with Ms at 144/4 and the pair halves at 35.6/4.75. The well current is the tap voltage over the 10 MOhm pull-down. The circuit with per-side limiters was not committed, so its failure is described and not quoted from a run.
