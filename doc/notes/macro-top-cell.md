# Macro top cell joins and stale instances

The first drawings of the `frost_warden` top cell failed LVS and DRC although both leaves passed on their own.

## Cause

Three slips in the top-cell script caused the failures:

- `getcell` places a cell by the lower-left corner of its bounding box, not by its origin. The core's box starts at its origin, but the divider's starts at (-0.27, -2.29) um, so every join was drawn beside the divider's labels. LVS reported `tap`, `ref`, `uv` and `vstor` of the divider as separate nets.
- The script first stacked each via on the label or on the via below it. Magic lets a via painted over another via in a shared plane replace it, so a stack can lose its lower cut. Metal3 bridges narrower than the via pads also left notches that broke the 0.3 um metal3 spacing rule.
- `load frost_warden -force` reloads a top cell saved by an earlier run, so a `fw_core` instance from an older placement stayed in the cell. DRC then reported overlapping devices and LVS shorted every port to the substrate.

## Fix

Both cells are now placed by their origins (`getcell CELL child 0 0 parent X Y`). Each via lands one pitch away from the label and from the via below it. Bridges are as wide as the largest pad on their layer. The script deletes `build/frost_warden.mag` before it loads the cell.

## Runs

`signoff run signoff/frost_warden_macro.toml`, whole flat extraction, tt 27 C 0.60 V, ss 0 C 0.54 V and ff 70 C 0.66 V: DRC (KLayout and Magic), LVS, LEF and the function row pass. The macro measured 86.95 um by 339.93 um (29,555 um2) with a 4 by 4 um kick capacitor, and measures 86.95 um by 340.93 um (29,642 um2) with the present 5 by 5 um one.
