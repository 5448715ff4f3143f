# Static trip of the model from a DC sweep

The delay sweep first took the model's static trip from a DC sweep that stepped VSTOR down from 1.30 V in 20 uV steps. At tt the sweep switched `uv` at 1.2107 V, 10 mV above the model's own trip on the 10 V/s ramp (1.2006 V), and the model delays at 1 V/s read 9.6 ms.

## Cause

Between the falling and rising trips the monitor has two stable states. At each step the DC solver starts from the last solution, but the model's output stage is steep (0.8 mV of `pre` for the whole swing), and the Newton iteration can land on the `uv`-high state before the low state has ceased to exist. A DC sweep does not follow a hysteresis loop reliably.

## Fix

The static trip of the model is now read on a 0.1 V/s ramp from 20 mV above its 10 V/s trip (`model_ramp.spice`). With a lag near 40 us the ramp moves VSTOR by about 4 uV before `uv` answers, so the trip is static to within that. The transistors' static trip is read the same way on a 1 V/s ramp (`monitor_static.spice`).

## Runs

`make delay-sweep` (extracted core), before and after the change, at tt_27C_0v60.
