# Deglitch timer in the monitor

`fw_deglitch` was joined to the monitor for a trial: `fw_core` brought the hold inverter's output out as a port `hold` (high while holding), `frost_warden` gained the port `uvd`, and the drawn timer was placed above the core in the macro (86.95 um by 413.28 um, 35,933 um2, DRC clean and LVS matched). Three things failed, so the monitor does not carry the timer yet.

| Case | Run | Result |
|---|---|---|
| Function bench, power-up 0.1 ms after VDD went off, VSTOR 1.0 V | `signoff run signoff/frost_warden.toml`, ss, 0 C, 0.54 V, extracted core, divider and timer | `uv` reaches 0.9 VDD 3.2 us after VDD is back, and the row fails; with the timer on the schematic it passed |
| Startup bench, 1 us VDD ramp | same run, ss | `uvd` below half VDD for 0.2 us after VDD passes 0.5 V, in five of seven runs |
| Function bench, 1 V/ms ramps | same run, tt and ff | falling deglitch time 195.0 us and 194.9 us against 200 us; rising 150.5 and 135.8 us |
| Dip bench, 40 us and 1 ms dips from 1.30 V to 1.10 V | same run, tt, ss and ff | no `uvd` edge in the 40 us dip (`uv` high for 49.8 to 63.6 us), one pulse in the 1 ms dip |
| Ripple, 20 mV p-p at 100 kHz on VDD | `signoff sim`, tt, extracted core and divider, timer on the schematic | one `uv` and one `uvd` edge per crossing |
| Model, deglitch time against the transistors on a 10 V/s ramp | `signoff sim` of the model bench, extracted core and divider, timer on the schematic | 3.2, 5.4 and 7.4 % at tt, ss and ff |

## Likely cause

This has not been confirmed by a run that isolates it. The power-up hold pulls `uv` up through Mu, whose gate is the raw timer node. After a short dropout the timer is not fully discharged, so Mu is only partly on, and the timer's input inverter, its wiring and the route to it add capacitance to `uv` that Mu charges late at ss. `uvd` lags for the same reason at its own output. The block configuration shows that the extracted timer adds about 40 fF on `dg`, which lengthens the deglitch times by 11 to 16 % against the schematic.

## Fix

The hold repair that drives Mu and the deglitch force from a clean full-swing `hold` signal addresses the first two cases, and the timer's current or capacitance is to be trimmed for the third, before the timer joins the monitor. The trial circuits, benches, measurements with their tests, the model's integrator and the macro placement are kept on the git branch `uvd-monitor`.
