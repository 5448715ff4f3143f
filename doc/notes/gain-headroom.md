# M10 headroom at the gain-stage threshold

With M11 at a W/L of 8, `vdd` less the gain-stage threshold was 111 mV at ss, 0 C and 0.54 V, close to the 100 mV that M10 needs to stay saturated.

## Cause

The threshold of M11 at 15 nA rises when slow and cold, and M10 pulls `pre` up from `vdd`, so its drain-source voltage is `vdd` less that threshold.

## Fix

M11 is 16/1 (W/L 16), which lowers its gate voltage at 15 nA and leaves 136 mV for M10 at that corner.

## Runs

The headroom figures come from block runs of the gain stage at each corner outside the project's benches (schematic, decks not kept).
