# Pre admittance read away from balance

The model bench first read the admittance of `pre` with `pre` held at the gain-stage threshold and both inputs at `vref`. On the copy with the wide output mirror fault, the fit refused the record at tt and ff: the real part of the admittance was 2.5 nS but its imaginary part was negative at 1 Hz, and the capacitance samples of `pre` turned negative near the threshold.

## Cause

With the fault the comparator balances 9 mV away from `vref` at tt, so with both inputs at `vref` the preamplifier sits well off balance and sources about 3 nA into the held node. Off balance, the side nodes respond to `pre` through the drain capacitance of M6 and M10 with a phase that reads as negative capacitance. The design itself balances within 0.4 mV of `vref` at tt, which hid the fault in the method.

## Fix

The bench now sweeps the input first (`core_transconductance.spice`), takes the input voltage at which the held-node current crosses zero, and reads the admittance there (`core_held.spice`). With that change the fault copy gives an output resistance of 395 MOhm at tt and the design 473 MOhm.

## Runs

`signoff sim signoff/frost_warden.toml model --corner tt_27C_0v60,ss_0C_0v54,ff_70C_0v66` on the committed design and on a copy with `tests/faults/wide_output_mirror.patch` applied, extracted core.
