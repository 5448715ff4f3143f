# Alpha reading with a shared source node

Once the two pair sides shared one source node, an alpha bench that drove one input read well above the gm ratios of the cross-coupled pair to the diode loads, which stay near 0.75.

## Cause

That bench drove one input and took the ratio of the far to the near internal node swing. That ratio equals gm7/gm5 only when the two side currents are independent. With a shared source, part of a one-sided input drive reaches the other side as common mode, so the ratio read alpha plus a common-mode term.

## Fix

The alpha bench now injects an AC current into each internal node in turn (`side1`, then `side2`). The pair currents do not respond to a drain-side injection, so the far to near ratio is exactly gm7/gm5 on one side and gm8/gm3 on the other, and their geometric mean is the square root of the latch loop gain.

| Figure | tt 27 C 0.60 V | ss 0 C 0.54 V | ff 70 C 0.66 V | Run |
|---|---|---|---|---|
| gm7/gm5 and gm8/gm3 | 0.752 | 0.752 | 0.753 | bias block deck, schematic |
| alpha | 0.734 | 0.720 | 0.733 | alpha bench, extracted core |
| alpha | 0.734 | 0.718 | 0.735 | alpha bench, schematic |

## Runs

The gm ratios come from `benches/blocks/bias.spice` (`make blocks`, schematic). Alpha comes from the alpha bench at each corner (`signoff sim signoff/frost_warden.toml alpha --corner C`), which simulates the extracted core with the divider on the schematic, and from the same bench with `--schematic`. The one-sided bench was not committed, so its readings are not quoted.
