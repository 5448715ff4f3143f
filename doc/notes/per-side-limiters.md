# Per-side limiters cut the input transconductance

The first input stage had a series limiter in each pair side (M1s, M2s, 240/20, saturating at 1.5 times the balance current) and M0s as their copy in the bias. It missed the offset sigma limit at tt and showed large systematic offsets at ss and ff, a large trip shift across supply at ff, and a delay close to its limit.

## Cause

In weak inversion a series device gives 1/I = 1/Ilimit + 1/IM1, so a change in M1 moves the side current by only I/IM1 of what it would alone. With a limit of 1.5 times the balance current that share is a third. The body transconductance of the pair is cut by that factor, so the loads and mirrors count two to three times more at the input, and the threshold mismatch of each limiter appears at the input multiplied by about six. The limiters and their copies also put about 17,000 um2 of gate on `vb`, which settled slowly after power-up.

## Fix

One shared limiter Ms, six times M0s, feeds a common source node for both sides. For a differential input that node does not move, so the pair keeps its full transconductance, and the limiter's mismatch is common to both sides. Ms was 72/4 at first, which bounded the total pair current near 1.5 times its balance value as VSTOR fell, and the gate area on `vb` fell to 1,605 um2.

Those sizes have since been superseded. Ms is now 144/4 in 6 fingers beside M0s at 24/4, so that the series devices stay in triode under the higher `vb` of M0 at W/L 5, as recorded in *Delay margin for the drawn core*. It now holds the pair near 1.25 times its balance current. With the power-up hold, the gate area on `vb` is 2,172 um2.

| Figure, shared limiter | Value | Run |
|---|---|---|
| Offset sigma at tt, 30 samples | 2.98 mV | offset bench, extracted core |
| Worst trip shift across VDD 0.54 to 0.66 V | 4.09 mV (ss 0 C) | supply bench, extracted core |
| Worst delay on a 1 V/ms ramp | 41.9 us (ss 0 C 0.54 V) | delay bench, extracted core |
| Drop across Ms at balance | 33 mV (ss) to 59 mV (ff) | bias block deck, schematic |
| Ms current with the tap low, and the balance current of both sides | 36.2 nA and 29.6 nA (tt) | low-tap and bias block decks, schematic |

## Runs

The offset figure comes from `signoff sim signoff/frost_warden.toml offset --corner tt_27C_0v60 --samples 30`, and the trip shift and the delay from the supply and delay benches at the three corners (`signoff sim signoff/frost_warden.toml supply --corner C`, and likewise `delay`). These benches simulate the extracted core with the divider on the schematic. The drop across Ms and the balance current come from `benches/blocks/bias.spice`, and the Ms current with the tap pulled to 0 V through 10 MOhm from `benches/blocks/low_tap.spice` (`make blocks`, schematic). The circuit with per-side limiters was not committed, so its figures are not quoted.
