# Pole of the behavioural model

The model has one pole. Its first two placements gave the transistors' delay at 1 V/ms only by chance or only at that rate, and answered a 10 V/ms ramp 40 to 50% early.

## Cause

The transistors' delay is set by two things that one pole cannot both hold. At 1 V/ms on the extracted core at tt, the side nodes of the preamplifier cross about 10 us after the tap does, because the alpha load slows their differential mode, and `pre` then takes another 13 us to reach the gain-stage threshold. After VSTOR has sat at 1.8 V, side1 rests at 0.03 V, and on a 10 V/ms ramp `pre` stays at ground until side1 has recovered, about 25 us after the crossing. The delay of the preamplifier is therefore close to a fixed lag between 1 V/ms and 10 V/ms. A pole at `pre`, fed by the tanh current, gives instead a slewing delay that shrinks with the square root of the rate. These waveforms were read from a probe deck in a run folder, which was not committed.

The capacitance of `pre` is also not one number. It is 62 to 70 fF over most of the swing and 264 fF at the threshold, where M11 multiplies its gate-drain capacitance (AC of the held node at tt).

## Attempts

| Attempt | Pole | tt, 1 V/ms | tt, 10 V/ms | ss, 10 V/ms | ff, 10 V/ms |
|---|---|---|---|---|---|
| 1 | at `pre`, capacitance averaged over the swing from the low rail to the threshold, 78 fF, 4.3 kHz at tt | 26.8 us against 37.3 us | 16.7 us against 34.5 us | not run | not run |
| 2 | at `pre`, capacitance fitted to the core's delay on a tap ramp of a third of 1 V/ms, 179 fF, 1.9 kHz at tt | 37.0 us against 37.3 us | 20.2 us against 34.5 us | 23.7 us against 39.1 us | 17.1 us against 26.1 us |
| 3 | on the input drive ahead of Gm, `pre` without capacitance, fitted to the same core delay, 5.8 kHz at tt | 37.8 us against 38.1 us | 38.8 us against 34.6 us | 44.8 us against 39.2 us | 32.7 us against 26.2 us |

In attempts 1 and 2 each delay is taken from its own 10 V/s trip, in attempt 3 from the static trips of the delay sweep (0.1 V/s for the model, 1 V/s for the transistors), which moves the transistor figures by under 1 us.

## Fix

The model keeps attempt 3. On the circuit of that time, before the hold and the deglitch timer, its delay was within 1% of the transistors at 1 V/ms and 12 to 25% long at 10 V/ms; the datasheet's section "Delay against ramp rate" gives how the current circuit differs. Below 1 V/ms the transistors' delay grows (57 us at 100 V/s at tt), because `pre` then passes the threshold slowly enough for the M11 gate-drain capacitance to hold it, while the model stays near 38 us. At 100 V/s that is 2 mV of VSTOR.

## Runs

Attempts 1 and 2 come from first cuts of the delay sweep that were not committed. Attempt 3 is `make delay-sweep` (extracted core), whose table is `doc/data/delay_sweep.csv`. The capacitances of `pre` come from an AC probe deck of the held node at tt on the extracted core, which was not committed either.
