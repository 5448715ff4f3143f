# Per-side limiters cut the input transconductance

The first input stage had a series limiter in each pair side (M1s, M2s, 240/20, saturating at 1.5 times the balance current) and M0s as their copy in the bias. At tt the offset sigma was 5.39 mV over 30 samples against the 4 mV limit, the systematic offset was -5.6 mV at ss and +6.3 mV at ff, the trip shift across supply was 12.4 mV at ff, and the delay was 49.5 us.

## Cause

In weak inversion a series device gives 1/I = 1/Ilimit + 1/IM1, so a change in M1 moves the side current by only I/IM1 of what it would alone. With a limit of 1.5 times the balance current that share is a third. The body transconductance of the pair is cut by that factor, so the loads and mirrors count two to three times more at the input, and the threshold mismatch of each limiter appears at the input multiplied by about six. The limiters and their copies also put 17,000 um2 of gate on `vb`, which settled with a time constant near 1 ms.

## Fix

One shared limiter Ms (72/4, six times M0s) feeds a common source node for both sides. For a differential input that node does not move, so the pair keeps its full transconductance, and the limiter's mismatch is common to both sides. The total pair current is still bounded near 1.5 times its balance value as VSTOR falls. With the same pair, the offset sigma is 3.27 mV, the worst trip shift 4.99 mV and the worst delay 42.9 us, and the gate area on `vb` fell to 1,605 um2.

## Runs

The first-cut figures come from `signoff run signoff/frost_warden.toml` on the first cut, and the shared-limiter figures from the same run on the present circuits (both schematic). The systematic offsets come from block runs of the preamplifier outside the project's benches (schematic, decks not kept).
