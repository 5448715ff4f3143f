# Output inverter too slow when slow and cold

With M13 as a 1/0.5 nfet_01v8 and M14 as a 1/1 pfet_01v8_lvt, the falling edge of `uv` took 3.07 us at ss, 0 C and 0.54 V, and the inverter leaked 1.9 nA at ff and 70 C.

## Cause

A standard-threshold NMOS at 0.54 V of gate drive sits deep in weak inversion when slow and cold, so the switching point of the inverter is high and the gain-stage output must fall far before `uv` moves. A 1 um long lvt PMOS leaks in the off state when fast and hot.

## Fix

M13 is an nfet_01v8_lvt (2.49 us at the same corner) and M14 is 2 um long, which cuts its leakage to 0.42 nA at ff and 70 C.

## Runs

The delays and leakages come from block runs of the gain stage and inverter, with `pre` ramped through 1 MOhm, outside the project's benches (schematic, decks not kept).
