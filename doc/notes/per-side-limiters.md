# Per-side limiters cut the input transconductance

The first input stage had a series limiter in each pair side (M1s, M2s, 240/20, saturating at 1.5 times the balance current) and M0s as their copy in the bias. It missed the offset sigma limit at tt and showed large systematic offsets at ss and ff, a large trip shift across supply at ff, and a delay close to its limit.

## Cause

In weak inversion a series device gives 1/I = 1/Ilimit + 1/IM1, so a change in M1 moves the side current by only I/IM1 of what it would alone. With a limit of 1.5 times the balance current that share is a third. The body transconductance of the pair is cut by that factor, so the loads and mirrors count two to three times more at the input, and the threshold mismatch of each limiter appears at the input multiplied by about six. The limiters and their copies also put about 17,000 um2 of gate on `vb`, which settled slowly after power-up.

## Fix

One shared limiter Ms (72/4, six times M0s) feeds a common source node for both sides. For a differential input that node does not move, so the pair keeps its full transconductance, and the limiter's mismatch is common to both sides. The total pair current is still bounded near 1.5 times its balance value as VSTOR falls. The gate area on `vb` fell to 1,605 um2.

| Figure, shared limiter | Value | Run |
|---|---|---|
| Offset sigma at tt, 30 samples | 3.27 mV | offset bench |
| Worst trip shift across VDD 0.54 to 0.66 V | 4.99 mV | supply bench |
| Worst delay on a 1 V/ms ramp | 42.9 us (ss 0 C 0.54 V) | delay bench |
| Drop across Ms at balance | 26 mV (ss) to 48 mV (ff) | bias block deck |

## Runs

The shared-limiter figures come from the offset, supply and delay benches on the present circuits (`signoff sim signoff/frost_warden.toml BENCH` at the three corners, schematic), and the drop across Ms from `benches/blocks/bias.spice` (`make blocks`, schematic). The circuit with per-side limiters was not committed, so its figures are not quoted.
