# Delay margin for the drawn core

The delay on the 1 V/ms ramp was 42.9 us at ss, 0 C and 0.54 V, against a schematic target of 40 us that leaves room for the n-well capacitance of the drawn core. With 150 fF more on `tap` the same corner gave 44.9 us. The bias node `vb` sat at 0.113 V at that corner, so a real sink had 13 mV of compliance, and at VDD 0.5 V it fell below 0.1 V.

## Cause

A copy of the delay deck that saves the internal nodes shows where the time goes at ss. The tap lags its static value by about 10 us, the difference of the side nodes by about 9 us more, and `pre` reaches the gain-stage threshold near 0.4 V about 21 us after that. The gain stage and the inverter take about 3 us. The largest share is the swing of `pre`, and M11 (nfet_01v8, 16/1) was both the largest load on that node and the reason for its high threshold.

The bias node sits at `vdd` less the drop of M0s and the gate voltage of M0. Raising the aspect ratio of M0 lowers that gate voltage, but it also lowers the gate drive of M0s and Ms, which then move out of triode. The drop then reappears across the series devices, and the pair loses headroom.

## Fix

M11 is an nfet_01v8_lvt of 8/0.5. It keeps the W/L of 16, has a quarter of the gate area, and its lower threshold shortens the swing of `pre` and leaves M10 196 mV at ss instead of 135 mV. The delay at ss fell to 36.3 us and the trip shift to 4.24 mV.

M0 is 23.75/4.75 (W/L 5) at its former gate area, and the pair halves (35.6/4.75) and M12 (71.25/4.75) follow its length, so every copy keeps its ratio, its gate area and its width bin. M0s, Ms and M12s are twice as wide at the same length, so the series devices stay in triode at the higher `vb`. The pair current at VSTOR 0 V is then 36.5 nA at tt, about 1.25 times its balance value, where it was 40.1 nA before. The gate area on `vb` grows to 2,088 um2 (2,172 um2 with the timer device Mc of the power-up hold), and `vb` still settles within 2 mV in 0.20 ms at ss. That is inside the 1 ms for which every bench now holds its stimulus after power-up, past the hold that *Power-up hold* describes. At ff, 70 C the higher aspect ratio leaves M0 at an even lower source-drain voltage, so each pair side carries 17.4 nA at balance where it carried 15.9 nA.

| Step | Change | Delay at ss (us) | Trip shift at ss (mV) | Other figures | Kept |
|---|---|---|---|---|---|
| 0 | the circuit before this change | 42.9 | 4.99 | 44.9 us with 150 fF on `tap`, `vb` 0.113 V | |
| 1 | output branches at beta 1.5 (M4, M6 18/1.5, M9, M10 30/5) | 41.0 | 4.92 | VDD current up to 94.8 nA at tt | no, 1.9 us for 10.5 nA |
| 2 | M11 as nfet_01v8_lvt 16/1 | 41.4 | 4.01 | falling trip 1.1933 V | led to step 3 |
| 3 | M11 as nfet_01v8_lvt 8/0.5 | 36.3 | 4.24 | | yes |
| 3a | M11 as nfet_01v8_lvt 4/0.5 | 34.7 | 4.49 | | no, 1.6 us for 0.25 mV of trip shift |
| 3b | M11 as nfet_01v8_lvt 5.6/0.35 | 34.9 | 4.40 | | no, as step 3a |
| 4 | M0 21.2/5.3 (W/L 4), pair halves 31.8/5.3, M12 63.6/5.3 | 36.7 | 4.32 | `vb` 0.1235 V | no, `vb` short of 0.125 V |
| 5 | M0 23.75/4.75 (W/L 5), pair halves 35.6/4.75, M12 71.25/4.75 | 36.8 | 4.43 | `vb` 0.1255 V, pair source-drain 107 mV, Ms 33.5 nA at VSTOR 0 V at tt | led to step 6 |
| 6a | M0s 18/4, Ms 108/4, M12s 54/4 | 37.0 | 4.28 | `vb` 0.140 V, 0.097 V at VDD 0.5 V | no, VDD 0.5 V still fails |
| 6 | M0s 24/4, Ms 144/4, M12s 72/4 | 37.1 | 4.10 | `vb` 0.149 V, 0.105 V at VDD 0.5 V, pair source-drain 125 mV | yes |
| 7 | every matched device 1.6 times longer and wider | 74.2 | | offset sigma 1.98 mV at tt | no, over the delay limit |

With steps 3, 5 and 6 the delay at ss is 37.1 us, and 38.6 us with 150 fF more on `tap`. The monitor also works at VDD 0.5 V at ss, 0 C.

## Drawn core

The figures above are schematic figures with every device in one finger. On the drawn core the whole-monitor delay bench gives 36.5 us at tt, 41.9 us at ss, 0 C and 0.54 V and 31.8 us at ff, 70 C and 0.66 V, inside the specification's 50 us, and the supply bench gives a trip shift of 4.09 mV at ss. The schematic gives 33.8 us at ss once the devices are folded into fingers as drawn, because the folded source and drain junctions are smaller. The extracted core thus adds 8.1 us at ss, more than the 1.5 us that 150 fF on `tap` cost above.

## Offset

The offset sigma is 3.15 mV at tt over 30 samples, where it was 3.27 mV. On the drawn core the offset bench now gives 2.98 mV at tt over 30 samples. A sigma of 2 mV needs about 2.6 times the gate area of every matched device, because the pair alone accounts for only about 2.6 mV of the total. Step 7 tried that at the same currents and gave 1.98 mV, but the tap, side and mirror capacitances grow with the area and the delay at ss rose to 74.2 us. Holding the delay would take about 2.6 times the current as well, far beyond the current limit, so the stretch offset is not within reach of this topology.

## Runs

The delay, trip shift, `vb` and offset figures come from single benches (`signoff sim signoff/frost_warden.toml delay`, `supply`, `alpha`, `function` and `offset --samples 30`, on the schematic, which these commands now reach only with `--schematic`), at ss_0C_0v54 unless a corner is named. The figures with 150 fF more on `tap`, the lag breakdown, the source-drain voltages at the gain-stage threshold and the Ms currents come from copies of the delay and current decks run outside the project's benches (schematic, decks not kept). The VDD currents come from the current bench at tt_27C_0v60 (schematic).

The figures of the drawn core come from the delay bench at the three corners (`signoff sim signoff/frost_warden.toml delay --corner C`, extracted core with the divider on the schematic), from the same bench at ss_0C_0v54 with `--schematic`, from the supply bench at ss_0C_0v54 (extracted core), and from `signoff sim signoff/frost_warden.toml offset --corner tt_27C_0v60 --samples 30` (extracted core).
