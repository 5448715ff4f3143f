# Deglitch node below ground on a dropout

This is open. When VDD falls while `uv` is low, `dg` is near `vss` and the capacitor's bottom plate on `vdd` pulls it below ground. With VDD falling from 0.54 V to 0 in 100 us at ss, 0 C, `dg` reached -0.37 V. At tt, ff and fs it stayed above -0.012 V, because the NMOS on `dg` conduct from `vss` at a smaller negative voltage when warm.

The block works through it. After VDD returned, the preset lifted `dg` from 0.27 V to within 15 mV of VDD in 100 us at ss, `uvd` stayed high through the hold, and it fell 150 us after the release. The startup bench of the monitor, however, refuses any node below -0.1 V, so its dropout case will fail at ss once `fw_deglitch` is in the monitor, unless the check or the block changes. The current needed to hold `dg` at ground is C dVDD/dt, about 2.4 nA on that ramp, which no device can give at 0 C once VDD is a few tenths of a volt.

## Runs

A modified copy of the block bench (not committed) with VDD falling in 100 us at 2 ms, off for 100 us and back in 1 us, with the hold raised at the start of the fall and released 200 us after the return, at the four corners, schematic.
