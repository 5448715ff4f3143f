# Metal1 notches at the vdd straps of the small PMOS

The same DRC run (`signoff run signoff/fw_deglitch.toml --only drc`) reported 10 metal1 spacing errors in KLayout (m1.2) and 54 in Magic (met1.2), in the small row at the sources of the PMOS that are tied to `vdd`.

## Cause

Each such source is strapped on metal1 to its guard ring, and a via1 between the column and the ring takes `vdd` down to the metal2 bar below the row. The strap was 0.29 um tall and the via1 pad 0.32 um, so the pad stood 0.015 um above and below the strap, 0.04 um from the source column. That step is a notch narrower than the 0.14 um metal1 spacing.

## Fix

Every ring contact now has a metal1 pad as tall as a via1 pad (0.32 um). The same command then reported DRC clean in KLayout and Magic.
