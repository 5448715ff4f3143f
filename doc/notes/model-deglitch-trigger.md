# Deglitch trigger of the model firing early

The model's `uvd` integrator gave 122.2 us on the 10 V/s falling ramp at ff, 70 C, although its currents were fitted so that it gives the block's 139.4 us. Against the transistors' 142.1 us on the same ramp, the model_deglitch row read 14.0%, against 10%. An earlier run had read 7.5% only because the transistors then gave 132.1 us.

## Cause

The trigger's level followed the latch node itself: `trigger = v_fall + (v_rise - v_fall) * (1 - latch)`. With the large hysteresis at ff (`v_rise` 0.359 V, `v_fall` 0.119 V), the loop through the latch's 1 us lag regenerated while `dg` was still 43 mV under `v_rise`. `uvd` therefore rose 12% early. With `v_rise` set to 0.5 V in the card, the latch fired at `dg` 0.481 V, so the early fire grows with the hysteresis.

## Fix

The level now follows a sharpened copy of the latch, `0.5 * (1 + tanh((latch - 0.5) / 0.05))`. It moves only once the latch is near its midpoint, so the loop cannot regenerate until `dg` is within a few `v_soft` of the level. The model's rising deglitch time is now 149.7, 174.5 and 139.3 us at tt, ss and ff, against the block's 149.3, 174.2 and 139.4 us. The model_deglitch row reads 3.7, 3.6 and 2.0% against the transistors in the monitor.

## Runs

`signoff sim signoff/frost_warden.toml model` at the three corners, with the leaves extracted. For the cause, the model's trip deck from that run's folder at ff was written out with the model's inner nodes, and rerun with `v_rise` set to 0.5 V.
