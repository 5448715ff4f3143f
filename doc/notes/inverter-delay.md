# Output inverter too slow when slow and cold

With M13 as a 1/0.5 nfet_01v8 and M14 as a 1/1 pfet_01v8_lvt, the falling edge of `uv` was slow at ss, 0 C and 0.54 V, and the inverter leaked close to 2 nA at ff and 70 C.

## Cause

A standard-threshold NMOS at 0.54 V of gate drive sits deep in weak inversion when slow and cold, so the switching point of the inverter is high and the gain-stage output must fall far before `uv` moves. A 1 um long lvt PMOS leaks in the off state when fast and hot.

## Fix

M13 is an nfet_01v8_lvt and M14 is 2 um long.

| Figure | Corner | First cut (nfet_01v8 M13, 1 um M14) | As built |
|---|---|---|---|
| Falling edge of `uv` after `pre` crosses the threshold | ss 0 C 0.54 V | 4.37 us | 3.39 us |
| Falling edge of `uv` after `pre` crosses the threshold | tt 27 C 0.60 V | 3.53 us | 3.00 us |
| Supply current, input high (M14 off) | ff 70 C 0.66 V | 1.99 nA | 0.41 nA |

The delay is taken from `pre` crossing the gain-stage threshold to `uv` falling through half VDD, with `pre` ramped down at 10 mV/us through 1 MOhm.

## Runs

The figures come from `benches/blocks/gain.spice` (`make blocks`, schematic), which drives the present gain stage (M11 an nfet_01v8_lvt of 8/0.5) into an inverter of each kind, each chain from its own bias diode, and holds an inverter of each kind on its own supply for the leakage.
