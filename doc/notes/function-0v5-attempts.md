# Function at VDD 0.5 V, slow and cold

The stretch row `function_0v5` is missed at ss, 0 C. In the function bench, VDD falls in 200 us, stays off for 0.1 ms and returns in 50 us with VSTOR at 1.0 V, and `uv` must be high 2 us after VDD is back. At VDD 0.5 V on the extracted core and divider, `uv` is at 0.157 V then and reaches 0.9 VDD 4.35 us later.

## Cause

The dropout path Md discharges the timer into `vdd` only while the timer is a threshold above it, so after 0.1 ms off the timer still holds 0.14 V and rises to 0.2 V as VDD returns. Mu, whose gate is the timer, then has about 0.3 V of drive at 0.5 V and ss, 0 C, while the gain-stage output, left at 0.26 V, holds the output inverter's NMOS partly on.

## Attempts

Each attempt changed the schematic and the layout table of `fw_core` together, and was run as `signoff sim signoff/frost_warden.toml function --corner ss_0C_0v54 --at vdd=0.5` on the extracted core and divider. The figure is the time from 2 us after VDD is back to `uv` at 0.9 VDD.

| Attempt | Change | `uv` 2 us after VDD is back | Time to 0.9 VDD |
|---|---|---|---|
| none | as drawn | 0.157 V | 4.35 us |
| 1 | Mu twice as wide (40/1) | 0.168 V | 10.47 us |
| 2 | the clamp Mh four times as wide (8/0.5, two fingers) | 0.160 V | 10.44 us |
| 3 | Md three times as wide (120/1, three fingers), for a lower timer floor | 0.175 V | 4.86 us |

A wider Mu or Mh adds gate capacitance on the timer or on `hold`, which slows them more than the extra width helps, and a wider Md lowers the timer floor by only tens of millivolts. None of the three closes the row, and each was reverted. The row needed the hold that does not read the raw timer node, in which Mu and Mh take a clean full-swing `hold` signal.

## With the replica hold

The replica hold has since been built (design note "Power-up hold keyed to VDD"). Mu and Muf take `released`, and the hold inverter's PMOS Mip is W 16. With the deglitch timer in the monitor, the same run (`signoff run signoff/frost_warden.toml` on commit 0264daf, `function` at ss_0C_0v54 with vdd=0.5, extracted leaves) gives `uv` at 0.21 V 2 us after VDD is back and 0.9 VDD 0.86 us later. That is closer than the 4.35 us of the first hold, but the row is still missed. `released` keeps 0.22 V from before the dropout, so Mu has only VDD less that of drive at 0.5 V, ss and 0 C. The stretch row stays in `signoff/pending` with this figure.
