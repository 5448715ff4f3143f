# Supply ripple

With square ripple on VDD and VSTOR falling slowly through the trip, `uv` gave several edges per crossing. The under-voltage divider now carries a kick capacitor (`XCkick`, a 5 by 5 um MIM capacitor from `uv` to `ref`) that moves the comparator's reference as soon as `uv` switches.

## Cause

The resistive hysteresis reaches the comparator only through the tap. MH switches `hyst` at once, but the tap sees the change through its 10 MOhm and about 1 pF, so the 16 mV of hysteresis at the tap builds up over about 10 us. At the first edge the comparator is still within a fraction of a millivolt of balance, and the next ripple edge moves its decision point back across, so `uv` switches again.

## Fix

The kick capacitor steps `ref` up as `uv` rises and down as it falls. This is positive feedback that acts within about 1 us of the edge and then decays through Rcomp (12 units, about 10 MOhm), while the resistive hysteresis takes over at the tap. It has no DC path, so the static trips and the VDD current do not move.

The capacitor was started at 4 by 4 um (about 30 fF) and set to 5 by 5 um. The step at `ref` is read in the 10 kHz VDD ripple run of the ripple bench, where no ripple edge falls near the `uv` edge, as the change of `ref` from 2 us before the edge to 2 us and 5 us after it.

| Corner | `uv` rising, +2 us | `uv` rising, +5 us | `uv` falling, +2 us | `uv` falling, +5 us |
|---|---|---|---|---|
| ff, 70 C, 0.66 V | 28.7 mV | 20.8 mV | -29.4 mV | -20.6 mV |
| ss, 0 C, 0.54 V | 16.3 mV | 17.2 mV | -33.2 mV | -25.7 mV |

At ss, 0 C the output inverter is slow, and `uv` takes several microseconds to rise (0.13 V at 2 us before the crossing, 0.53 V at 5 us after), so the step on a rising `uv` only just exceeds the 16 mV of resistive hysteresis. A larger capacitor has not been tried.

## Runs

Every run below uses the extracted core with the divider on the schematic.

| Case | Corner | Capacitor | `uv` edges | Run |
|---|---|---|---|---|
| 20 mV p-p at 100 kHz on VDD, falling ramp | ff, 70 C, 0.66 V | none | 3 in the falling window and 3 in the rising window | ripple bench, first cut of its windows |
| same, falling ramp only | ff, 70 C, 0.66 V | none | 3 within 7.5 us, at VSTOR 1.2086 V | scratch deck of the ripple bench, 100 kHz case only |
| same, falling ramp only | ff, 70 C, 0.66 V | 4 by 4 um | 1, at VSTOR 1.2087 V | same scratch deck |
| 20 mV p-p at 10 kHz and 100 kHz on VDD, both ramps | ff, 70 C, 0.66 V | 5 by 5 um | 1 in every window, falling at VSTOR 1.2094 and 1.2095 V, rising at 1.2580 and 1.2582 V | ripple bench |
| 20 mV p-p at 1 MHz on VDD, both ramps | ff, 70 C, 0.66 V | 5 by 5 um | 1 in each window, falling at VSTOR 1.2093 V, rising at 1.2582 V | ripple bench |
| 30 mV p-p at 10 kHz and 100 kHz on VSTOR, both ramps | ff, 70 C, 0.66 V | 5 by 5 um | 1 in each window | ripple bench |
| 20 mV p-p at 10 kHz and 100 kHz on VDD, both ramps | ss, 0 C, 0.54 V | 5 by 5 um | 1 in every window, falling at VSTOR 1.1934 and 1.1929 V, rising at 1.2400 and 1.2410 V | ripple bench |

The ss runs were made before `uv` was left free for 0.8 ms after power-up, and the level check flagged `uv` as not yet low at 0.5 ms, inside the power-up hold (524 us at ss). The 1 MHz VSTOR ripple run at ff and every run past 100 kHz VDD ripple at ss have not completed, and the bench has not been run at tt with the capacitor.

The ripple bench is slow. At ff, 70 C the 10 kHz and 100 kHz VDD runs took about 4.5 min of CPU together, the four runs up to 10 kHz VSTOR ripple about 15 min, so the whole bench is far over 4 min of CPU at a corner.

With ripple on VSTOR, the VSTOR read at a `uv` edge is the instantaneous value, which often falls on a ripple step (1.2349 V on the falling ramp at ff), so it is a rough figure there.

With the capacitor, the trip bench at tt gives a falling trip of 1.2001 V and 48.4 mV of hysteresis (1.2000 V and 48.6 mV without it), the delay bench at ss, 0 C gives 42.7 us (41.9 us without it), and the current bench at tt gives 31.1 to 78.4 nA of VDD current, the same as without it. The trip bench has not been run at ss or ff with the capacitor.

## Ripple benches in the sign-off

The first ripple bench ran all six cases in one deck over the whole 9.4 ms ramp, at a step of a twentieth of the ripple period from power-up on, and took about 30 min of CPU a corner. It was split into six benches (`benches/ripple_vdd_10k.spice` to `benches/ripple_vstor_1m.spice`, sharing `benches/ripple_run.spice`), so that the sign-off runs them side by side. Each deck first finds its corner's falling and rising trips on a 10 V/s ramp without ripple at a 10 us step, then ramps at 10 V/s only through the band around each trip in which an edge can fall: 3 mV either side with VDD ripple, whose 20 mV move the trip by about 1 mV, and 18 mV either side with VSTOR ripple (half the ripple and 3 mV). The ripple starts 0.1 ms before the falling band, and the step is a twentieth of its period.

The longest case, 1 MHz on VSTOR, takes about 6 min of CPU, and the other five take 20 s to 2 min each. The six benches are own rows at every corner in the sign-off of frost_warden.toml, and `make ripple` runs them at the three corners.

| Case | Falling edge, tt / ss / ff (V) | Rising edge, tt / ss / ff (V) |
|---|---|---|
| 20 mV p-p at 10 kHz on VDD | 1.2005 / 1.1932 / 1.2098 | 1.2477 / 1.2398 / 1.2581 |
| 20 mV p-p at 100 kHz on VDD | 1.2002 / 1.1929 / 1.2095 | 1.2488 / 1.2410 / 1.2583 |
| 20 mV p-p at 1 MHz on VDD | 1.2001 / 1.1927 / 1.2093 | 1.2487 / 1.2408 / 1.2582 |
| 30 mV p-p at 10 kHz on VSTOR | 1.2089 / 1.1997 / 1.2193 | 1.2401 / 1.2322 / 1.2496 |
| 30 mV p-p at 100 kHz on VSTOR | 1.2000 / 1.1927 / 1.2093 | 1.2487 / 1.2408 / 1.2582 |
| 30 mV p-p at 1 MHz on VSTOR | 1.2000 / 1.1927 / 1.2093 | 1.2487 / 1.2408 / 1.2582 |

Every case gave exactly one edge in each band at every corner (`make ripple` equivalent, `signoff sim` of the six benches at tt, ss and ff, extracted core and divider). The figures are the DC ramp at the edge, without the ripple.
