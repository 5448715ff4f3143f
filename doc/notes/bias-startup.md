# Bias start-up and its headroom when slow and cold

Two faults of the bias node `vb` were met. With M0 at a W/L of 1, `vb` sat below the 0.1 V that a real current sink needs at ss, 0 C and 0.54 V. With the first limiters, `vb` carried about 17,000 um2 of gate, so after power-up it took milliseconds to fall from its overshoot near VDD, longer than the first benches waited before they expected a level on `uv`.

## Cause

At power-up the PMOS gate capacitance couples `vb` up with VDD, and only the 5 nA of the sink pulls it back down. The time that takes grows with the gate area on the node. The gate voltage of M0 at 5 nA rises when slow and cold, and a narrower M0 needs more of it.

## Fix

M0 became 15/7.5 (W/L 2), and the shorter series devices cut the gate area on `vb` to 1,605 um2. Every bench held its stimulus for 2.5 ms after power-up before it expected a level on `uv`, because that settling is a property of the design.

Both parts have since been superseded. M0 is now 23.75/4.75 (W/L 5) with M0s at 24/4, which lifts `vb` further when slow and cold, as recorded in *Delay margin for the drawn core*. With those sizes and the timer device Mc of the power-up hold, the gate area on `vb` is 2,172 um2. The benches now hold their stimulus 1 ms after power-up, because the hold keeps `uv` high until the preamplifier has settled, as recorded in *Power-up hold*.

| `vb` | tt 27 C 0.60 V | ss 0 C 0.54 V | ff 70 C 0.66 V |
|---|---|---|---|
| M0 23.75/4.75 (W/L 5) and M0s 24/4, as built | 0.355 V | 0.149 V | 0.590 V |
| M0 7.5/7.5 (W/L 1) and M0s 12/4 | 0.305 V | 0.096 V | 0.545 V |

At the monitor's trip point the headroom bench reads `vb` at 0.148 V at ss, 0 C and 0.54 V, on the extracted core and on the schematic alike, within 1 mV of the bias deck.

## Runs

The `vb` levels come from `benches/blocks/bias.spice` (`make blocks`, schematic), which carries a copy of the bias diode with M0 at W/L 1 and the former M0s beside the core, and from the headroom bench (`signoff sim signoff/frost_warden.toml headroom --corner ss_0C_0v54`, extracted core with the divider on the schematic, and again with `--schematic`). No committed deck carries M0 at W/L 2, so its levels are not quoted. The gate areas are sums of W times L over the devices whose gate is on `vb`. The circuit with the first limiters was not committed, so its settling time and the late `uv` level are described and not quoted from a run.
