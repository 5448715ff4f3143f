# Deglitch pull-up switch drop when slow and cold

The second cut fed the pull-up stack through an lvt PMOS of 0.42/4 (Mu2), chosen for its low off current. At ss, 0 C, 0.54 V it dropped 13 mV at the copy current, and `dg` rose at 1.32 mV/us against 2.06 mV/us before. `uvd` had made no edge 300 us after `uv` rose, and the measurement refused the record.

## Cause

The copies work in weak inversion, where 13 mV less gate drive at 0 C cuts the current by about 30%. Any device in series at the top of the stack shifts the copy this way.

## Fix

Mu2 became 2/0.5 and Mu1 1/1. Their off current no longer reaches `dg`, because Muc holds `up_feed` at `vss` while `uv` is low. Together they now drop 1.2 mV at ss, 0 C, so the copy is within 4%.

Mu1 was first drawn 2/0.5 too. Its off current then flowed into Muc, and the block drew 72.3 nA with `uv` low at fs, 70 C. With Mu1 at 1/1 the block draws 14.0 nA there and 1.37 nA at tt.

## Runs

The block bench (`signoff sim signoff/fw_deglitch.toml deglitch_block --schematic`) at ss_0C_0v54 on the schematic of the second cut, and at all four corners on the third cut with Mu1 at 2/0.5. The node voltages come from the bench's node record.
