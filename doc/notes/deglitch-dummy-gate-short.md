# Bias shorted to vref through a copy-row dummy

The first drawing of `fw_deglitch` failed LVS with "the ports vref and vb are shorted" (`signoff extract signoff/fw_deglitch.toml fw_deglitch`).

## Cause

The dummies at the ends of the copy rows were generated without the gate contact on the side of the `vb` bar (`botc 0` in the lower row, `topc 0` in the upper), so that the metal1 bar could run across them. Without that contact the generator draws a shorter guard ring and moves the diffusion towards the missing contact by 0.18 um. The dummy's source and drain columns, which are strapped to the `vref` ring, then reached into the `vb` bar.

## Fix

The dummies keep both gate contacts and the full ring height, so their rings line up with the copies' rings. The `vb` bar stops at the gate contacts of the first and last copy, and leaves the row on metal2 from a via1 on the first copy's gate contact, over the dummy, to the `vb` spine. The spine was moved next to the rows for this, with the `up_top` spine outside it. The same command then gave an LVS match.
