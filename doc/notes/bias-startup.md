# Bias start-up and its headroom when slow and cold

Two faults of the bias node `vb` were met. With M0 at a W/L of 1, `vb` sat below the 0.1 V that a real current sink needs at ss, 0 C and 0.54 V. With the first limiters, `vb` carried about 17,000 um2 of gate, so after power-up it took milliseconds to fall from its overshoot near VDD, longer than the first benches waited before they expected a level on `uv`.

## Cause

At power-up the PMOS gate capacitance couples `vb` up with VDD, and only the 5 nA of the sink pulls it back down. The time that takes grows with the gate area on the node. The gate voltage of M0 at 5 nA rises when slow and cold, and a narrower M0 needs more of it.

## Fix

M0 is 15/7.5 (W/L 2). The shorter series devices cut the gate area on `vb` to 1,605 um2. Every bench holds its stimulus for 2.5 ms after power-up before it expects a level on `uv`, because that settling is a property of the design (the datasheet will state it as the start-up time).

| `vb` | tt 27 C 0.60 V | ss 0 C 0.54 V | ff 70 C 0.66 V |
|---|---|---|---|
| M0 15/7.5 (W/L 2), as built | 0.319 V | 0.113 V | 0.557 V |
| M0 7.5/7.5 (W/L 1) | 0.305 V | 0.096 V | 0.545 V |

At the monitor's trip point the headroom bench reads `vb` at 0.113 V at ss, 0 C and 0.54 V, the same as the bias deck.

## Runs

The `vb` levels come from `benches/blocks/bias.spice` (`make blocks`, schematic), which carries a copy of the bias diode with M0 at W/L 1 beside the core, and from the headroom bench (`signoff sim signoff/frost_warden.toml headroom --corner ss_0C_0v54`, schematic). The gate areas are sums of the drawn W times L. The circuit with the first limiters was not committed, so its settling time and the late `uv` level are described and not quoted from a run.
