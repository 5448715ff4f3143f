# Delay lost to the drawn core

The first drawing of `fw_core` placed every device as one finger in long rows joined by metal3 tracks and metal2 spines over about 36,800 um2. On the extracted core the delay on the 1 V/ms ramp was 49.6 us at ss, 0 C, 0.54 V against 41.2 us on the schematic, which left 0.4 us to the 50 us limit.

## Cause

The extraction adds the capacitance of the wiring and of the input wells to nodes that carry only nanoamperes. The gain-stage input `pre` is the most sensitive of them, because M10 charges it with about 9 nA, and the side nodes, `mirror`, `tap` and `ref` follow. The schematic also had a single-finger junction on every device, which is larger than the folded one.

## Fix

The core was redrawn with the wide devices folded into fingers (Ms in 6, the pair halves in 4, M12 and M12s in 3, the loads and mirrors in 2 or 3), which cut the area to 17,262 um2. M11 sits next to M6, so `pre` stays in one channel, and the tracks of `out` and `uv` are kept away from the input and bias nets. The schematic delay at ss fell to 33.7 us with the folded junctions, and the extracted core gives 41.9 us at ss, 36.5 us at tt and 31.8 us at ff. About 8 us is still lost to the drawn capacitance, so the margin to the limit comes from the schematic side (the design note "Delay margin for the drawn core").

A planted circuit fault (M7 and M8 drawn wider) stopped failing its row once the core was simulated from the layout, because the patch changed only the schematic. The fault patch now widens the two devices in the layout script as well, so it reaches the extracted netlist.

## Runs

The delays come from the delay bench (`signoff sim signoff/frost_warden.toml delay`, extracted core, and the same with `--schematic`) on the first drawing and on the present one, and the areas from `signoff run signoff/fw_core.toml`.
