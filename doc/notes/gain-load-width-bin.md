# Gain-stage load copied the bias from another width bin

The first M12 was a 12/4 device copying an M0 of 4/4, and it carried clearly less than the 15 nA intended.

## Cause

The pfet_01v8_lvt model is binned by width. A 4 um and a 12 um device fall in different bins, so a width ratio of three does not give a current ratio of three.

## Fix

Every device that copies M0 or its series device (the pair halves, M12 and the series devices) is at least 7 um wide in each finger, so all of them sit in the same bin. The narrowest fingers are those of the pair halves, 35.6/4.75 in 4 fingers of 8.9 um. M12 (71.25/4.75) and M12s (72/4) have 3 fingers of about 24 um and Ms (144/4) has 6, beside M0 at 23.75/4.75 and M0s at 24/4 in one finger each. M12 is then a scaled copy of M0s and M0.

| M12 current at the gain-stage threshold | Corner or crossing |
|---|---|
| 14.90 nA | tt 27 C 0.60 V |
| 14.16 nA | ss 0 C 0.54 V, resistors high and low |
| 17.38 nA | ff 70 C 0.66 V, resistors low and high |
| 16.54 nA | ff 70 C 0.54 V |

## Runs

The currents come from `benches/blocks/gain.spice` (`make blocks`, schematic) and from the same deck at the crossings (`signoff sim benches/blocks/blocks.toml gain --corner ss_0C_0v54_res_low,ff_70C_0v66_res_high,ff_70C_0v54 --schematic --samples 0`, the gain part of `make crossings`). The 12/4 copy of a 4/4 M0 was not committed and no deck carries it, so its current is not quoted.
