# Supply ripple

With square ripple on VDD and VSTOR falling slowly through the trip, `uv` gave several edges per crossing. The under-voltage divider now carries a kick capacitor (`XCkick`, a 5 by 5 um MIM capacitor from `uv` to `ref`) that moves the comparator's reference as soon as `uv` switches.

## Cause

The resistive hysteresis reaches the comparator only through the tap. MH switches `hyst` at once, but the tap sees the change through its 10 MOhm and about 1 pF, so the 16 mV of hysteresis at the tap builds up over about 10 us. At the first edge the comparator is still within a fraction of a millivolt of balance, and the next ripple edge moves its decision point back across, so `uv` switches again.

## Fix

The kick capacitor steps `ref` up as `uv` rises and down as it falls. This is positive feedback that acts within about 1 us of the edge and then decays through Rcomp (12 units, about 10 MOhm), while the resistive hysteresis takes over at the tap. It has no DC path, so the static trips and the VDD current do not move.

The capacitor was started at 4 by 4 um (about 30 fF) and set to 5 by 5 um. The step at `ref`, read as the change of `ref` from 0.3 us before to 1 us after the `uv` edge in the 10 kHz VDD ripple run at ff, 70 C, is 19.7 mV as `uv` rises and 21.5 mV as it falls, against 16 mV of resistive hysteresis at the tap.

## Runs

Every run below uses the extracted core with the divider on the schematic.

| Case | Corner | Capacitor | `uv` edges | Run |
|---|---|---|---|---|
| 20 mV p-p at 100 kHz on VDD, falling ramp | ff, 70 C, 0.66 V | none | 3 in the falling window and 3 in the rising window | ripple bench, first cut of its windows |
| same, falling ramp only | ff, 70 C, 0.66 V | none | 3 within 7.5 us, at VSTOR 1.2086 V | scratch deck of the ripple bench, 100 kHz case only |
| same, falling ramp only | ff, 70 C, 0.66 V | 4 by 4 um | 1, at VSTOR 1.2087 V | same scratch deck |
| 20 mV p-p at 10 kHz and 100 kHz on VDD, both ramps | ff, 70 C, 0.66 V | 5 by 5 um | 1 in every window | ripple bench |

With the capacitor, the trip bench at tt gives a falling trip of 1.2001 V and 48.4 mV of hysteresis, and the delay bench at ss, 0 C gives 42.7 us (41.9 us without it).
