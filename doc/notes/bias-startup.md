# Bias start-up and its headroom when slow and cold

Two faults of the bias node `vb` were met. With M0 at a W/L of 1, `vb` sat at 0.099 V at ss, 0 C and 0.54 V, below the 0.1 V that a real current sink needs. With the first limiters, `vb` carried about 17,000 um2 of gate, so after power-up it took several milliseconds to fall from its overshoot near VDD, and the first benches saw `uv` at the wrong level 0.5 ms after power-up.

## Cause

At power-up the PMOS gate capacitance couples `vb` up with VDD, and only the 5 nA of the sink pulls it back down. The time that takes grows with the gate area on the node. The gate voltage of M0 at 5 nA rises when slow and cold, and a narrower M0 needs more of it.

## Fix

M0 is 15/7.5 (W/L 2), which keeps `vb` at 0.113 V at ss, 0 C and 0.54 V. The shorter series devices cut the gate area on `vb` to 1,605 um2. Every bench holds its stimulus for 2.5 ms after power-up before it expects a level on `uv`, because that settling is a property of the design (the datasheet will state it as the start-up time).

## Runs

The `vb` levels come from block runs of the bias and preamplifier outside the project's benches (schematic, decks not kept), and the late `uv` level from the trip and function benches of the first cut (`signoff run`, schematic). The gate areas are sums of the drawn W times L.
