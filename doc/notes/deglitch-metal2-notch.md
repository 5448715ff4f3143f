# Metal2 notches in the middle channel of the deglitch timer

With the dummies fixed, `signoff run signoff/fw_deglitch.toml --only drc` reported 18 metal2 spacing errors in KLayout (m2.2) and 108 in Magic (met2.2), all on one line about 0.2 um below the pins of the upper copy row.

## Cause

The first track of the middle channel lay 0.41 um below the via1 of the upper pins that join it. The 0.2 um wide metal2 run between the via1 pad and the via2 pad was only 0.06 um long, so it left a notch of 0.06 um on each side between the two wider pads, which the spacing rule reads as two edges too close.

## Fix

A run between a via1 and a via2 that lie closer than 0.49 um is drawn as wide as the via2 pad (0.28 um). Every other run keeps its 0.2 um width, because the pins of the short copies in the small row lie only 0.395 um apart. The same command then passed on metal2.
