# Deglitch node below ground on a dropout

When VDD fell while `uv` was low, `dg` was near `vss`, and the capacitor's bottom plate on `vdd` pulled it below ground. With VDD falling from 0.54 V to 0 in 100 us at ss, 0 C, `dg` reached -0.37 V, and in the monitor's function bench (VDD falling in 200 us) -0.20 V at tt. The benches refuse any node below -0.1 V. Holding `dg` at ground would take C dVDD/dt, about 2.4 nA on that ramp, which no device gives at 0 C once VDD is a few tenths of a volt, and a preset that the hold turns on as VDD falls made it worse (-0.35 V at ss), since it also turns the sink off.

## Fix

The capacitor's bottom plate moved to `vss`. A dropout now leaves a low `dg` at ground and a high one at or above VDD, where the PMOS drain junctions clamp it. An uncharged capacitor no longer reads as under-voltage at power-up, but it does not have to: the full-drive device Mf holds `uvd` high for the whole hold, and the preset lifts `dg` to VDD meanwhile, so `uvd` can fall only a deglitch time after the release. The deglitch times do not move, since the capacitance and currents are the same.

## Runs

A scratch copy of the block bench with VDD falling in 200 us at 1.4 ms and back at 1.75 ms, and `hold` either low or raised below VDD 0.42 V, schematic: the lowest `dg` went from -0.196 V (tt) and -0.223 V (ss) to -0.001 and -0.002 V. The block bench at the four corners of `signoff/fw_deglitch.toml` gives the same deglitch times as before, to 0.01 us (`signoff sim signoff/fw_deglitch.toml deglitch_block --schematic`). With the hold released 22 us after a 1 us VDD ramp, `dg` was within 10 mV of VDD at the release at tt and ff.
