# Deglitch sink slow to start

In the second and third cuts the diode feed of the sink was switched off while `uv` was high, to save its 1.32 nA. At tt the falling time was then 192.9 us, although `dg` fell at 2.17 mV/us and needed only 163 us to reach VL from VDD.

## Cause

With the feed off, the inner nodes of its stack of copies and the diode node discharge. After `uv` falls the copy current first recharges them, and the sink starts late.

## Fix

The feed is always on. The falling time at tt dropped to 180.6 us with the same capacitor, and the block draws 2.66 nA with `uv` high at tt, under the 3 nA budget. The remaining gap to the slope figure comes from the pull-up stack, whose inner nodes share their charge with `dg` at the start of each fall, and is part of the deglitch time at every corner.

## Runs

The block bench (`signoff sim signoff/fw_deglitch.toml deglitch_block --schematic`) at tt_27C_0v60 on the schematic of the third cut, with a 16 um square MIM, with the feed switched and then always on.
