# M10 headroom at the gain-stage threshold

M10 pulls `pre` up from `vdd`, so at the gain-stage threshold its drain-source voltage is `vdd` less the gate voltage that M11 needs for the 15 nA of M12. With M11 at a W/L of 8 that margin was 111 mV at ss, 0 C and 0.54 V, close to the 100 mV that M10 needs to stay saturated.

## Cause

The threshold of M11 at 15 nA rises when slow and cold, and the margin of M10 falls with it.

## Fix

M11 is 16/1 (W/L 16), which lowers its gate voltage at 15 nA.

| M10 headroom at the threshold | tt 27 C 0.60 V | ss 0 C 0.54 V | ff 70 C 0.66 V |
|---|---|---|---|
| M11 16/1, as built | 246 mV | 136 mV | 377 mV |
| M11 8/1 | 219 mV | 111 mV | 347 mV |

In the whole monitor at its trip point, the headroom bench reads 135 mV for M10 at ss, 0 C and 0.54 V, and the least drain-source voltage of the devices that must stay saturated there is 132 mV (the M1 halves). The own row `headroom` holds that figure to at least 0.1 V at every corner.

## Runs

The thresholds come from a DC sweep of `pre` in `benches/blocks/gain.spice` (`make blocks`, schematic), which carries a copy of the gain stage with M11 at 8/1. The whole-monitor figures come from the headroom bench (`signoff sim signoff/frost_warden.toml headroom --corner ss_0C_0v54`, schematic).
