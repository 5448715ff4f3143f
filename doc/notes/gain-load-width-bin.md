# Gain-stage load copied the bias from another width bin

The first M12 was a 12/4 device copying an M0 of 4/4, and it carried clearly less than the 15 nA intended.

## Cause

The pfet_01v8_lvt model is binned by width. A 4 um and a 12 um device fall in different bins, so a width ratio of three does not give a current ratio of three.

## Fix

Every device that copies M0 or its series device (the pair halves, M12 and the series devices) is at least 7 um wide, so all of them sit in the same bin. M12 is then a scaled copy of M0s and M0.

| M12 current at the gain-stage threshold | Corner or crossing |
|---|---|
| 14.99 nA | tt 27 C 0.60 V |
| 14.24 nA | ss 0 C 0.54 V, resistors high and low |
| 15.94 nA | ff 70 C 0.66 V, resistors low and high |
| 15.54 nA | ff 70 C 0.54 V |

## Runs

The currents come from `benches/blocks/gain.spice` (`make blocks` and `make crossings`, schematic). The 12/4 copy of a 4/4 M0 was not committed and no deck carries it, so its current is not quoted.
