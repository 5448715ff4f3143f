# Floating lower end of the drawn divider

The first drawing of `fw_divider` did not tie the lower end of Rbot to `vss`. Sign-off on the divider configuration (`signoff run signoff/fw_divider.toml`) failed LVS with "port vss lacks 1 res_xhigh_po end" and one unmatched layout net at the foot of the centre group. The ratio bench read a tap error near 200 % from 1/3 at every corner, because the string had no path to ground and `tap` sat at `vstor`.

## Cause

Rbot reaches `vss` through its own local interconnect contact on the bottom side of the guard ring, since that side of the ring carries no metal1 (the tap and `vstor` stubs cross it). The metal1 strap from the pad was drawn to a point computed with the outward sign reversed, so it stopped about 0.15 um short of the contact. KLayout and Magic flagged the contact as lacking its metal1 enclosure, which pointed at the same place.

## Fix

The strap now runs past the contact on the outer side. The same configuration then gave an LVS match (68 devices, 6 ports), clean DRC, and tap errors of 0.03 % (uv low) and at most 0.10 % (uv high) over the three corners of the extracted divider.
