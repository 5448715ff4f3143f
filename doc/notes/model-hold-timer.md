# Power-up hold of the model released late

In the first model the hold timer was charged from `vdd` through a resistance and emptied into `vdd` through a soft diode. At tt the model released `uv` 723 us after VDD passed 0.5 V, against 286 us for the transistors on the same power-up.

## Cause

At the DC operating point before the power-up, VDD is 0 V, the charging term is zero and the diode term has no zero crossing, so the solver left the timer at -0.38 V. The timer then had to climb 0.38 V further before it reached half VDD.

## Fix

The dropout path now carries current only while the timer is above `vdd`, the timer has a 1 TOhm leak to `vss` that fixes its DC level, and it charges with a current that brings it to half VDD in `t_hold`. The model bench takes `t_hold` from the transistors' release on the same power-up. At tt the model now releases after 284 us against 286 us, at ss after 496 us against 501 us.

## Runs

`signoff sim signoff/frost_warden.toml model --corner tt_27C_0v60` and `make delay-sweep`, extracted core, which print `model_startup_us` and `transistor_startup_us`.
