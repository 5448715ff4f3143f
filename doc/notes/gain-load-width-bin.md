# Gain-stage load copied the bias from another width bin

The first M12 was a 12/4 device copying an M0 of 4/4, and it carried 11.8 nA where 15 nA was intended.

## Cause

The pfet_01v8_lvt model is binned by width. A 4 um and a 12 um device fall in different bins, so a width ratio of three does not give a current ratio of three.

## Fix

Every device that copies M0 or its series device (the pair halves, M12 and the series devices) is at least 7 um wide, so all of them sit in the same bin. M12 is then a scaled copy of M0s and M0 and holds 14.3 to 16.2 nA over the corners and the crossings.

## Runs

The currents come from block runs of the gain stage outside the project's benches (schematic, decks not kept).
