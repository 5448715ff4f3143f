# Alpha reading with a shared source node

Once the two pair sides shared one source node, the alpha bench read 0.906 at tt and 0.932 at ff, while the gm ratios of M7 to M3 and M8 to M5 stayed near 0.75.

## Cause

The bench drove one input and took the ratio of the far to the near internal node swing. That ratio equals gm7/gm5 only when the two side currents are independent. With a shared source, part of a one-sided input drive reaches the other side as common mode, so the ratio read alpha plus a common-mode term.

## Fix

The bench now injects an AC current into each internal node in turn (`side1`, then `side2`). The pair currents do not respond to a drain-side injection, so the far to near ratio is exactly gm7/gm5 on one side and gm8/gm3 on the other, and their geometric mean is the square root of the latch loop gain. It reads 0.734 at tt.

## Runs

The readings come from the alpha bench (`signoff sim signoff/frost_warden.toml alpha`, schematic) before and after the change, and the gm ratios from a block run of the preamplifier outside the project's benches (schematic, deck not kept).
