# Power-up hold

This note records the first hold, whose timer started at VDD = 0. The design note "Power-up hold keyed to VDD" gives the hold that replaced it, and why.

Without a hold, `uv` read a good rail after every fast power-up with VSTOR below the trip. At ss, 0 C and 0.54 V the startup bench showed `uv` below half VDD for 79 us after a 1 us VDD ramp at VSTOR 1.15 V, 34 us at VSTOR 0 V, 30 us after a 50 us dropout and 59 us after a power-up 0.4 ms after VDD went off. At tt the same cases gave 4 to 12 us.

## Cause

The preamplifier wakes up unevenly. The side nodes start near 0 V, the `mirror` node starts high, and M12 holds the gain-stage output at VDD until M10 can pull `pre` up. The bias itself is not the cause.

## Fix

`fw_hold` charges a 0.5 pF MIM capacitor from a `vb`-biased PMOS (Mc). While the timer is low, an inverter drives Mh, which clamps the gain-stage output low, and Mu pulls `uv` up. The timer releases both after 524 us at ss, 0 C, 369 us at tt and 33 us at ff, 70 C. When VDD falls below the timer, Md conducts and discharges the timer into `vdd`, which re-arms the hold.

These cases were met while sizing it.

1. A dropout with VDD falling in 1 us coupled `ibias` to -0.14 V, outside the benches' physical range. The startup bench lets VDD fall in 100 us, and in that time the `mirror` node still reaches -0.09 V.
2. With only the clamp Mh, `uv` still lagged a 1 us ramp at ss, 0 C. The gain-stage output starts at 0.19 V because the M12 drain junction is forward-biased towards `vref`, and the output inverter has only 0.3 V of drive. Mu drives `uv` directly.
3. With Md from the timer to `vss` (gate on `vdd`), a device strong enough to re-arm the timer leaked it 0.1 V short of VDD at ff, 70 C. Mu then conducted into `uv`, and the supply current with `uv` low rose from 35 nA to 248 nA. A latch PMOS that pulled the timer to VDD after release cured the leakage but, when strong, also charged the timer during the next power-up and cut the hold short. On the first drawn core, a power-up 0.1 ms after VDD went off (the function bench) read a good rail for 8 us at ss, 0 C.
4. Md now runs from the timer to `vdd` with its gate on `vdd`. It has no drain-source voltage once the timer has reached VDD, so it leaks nothing, and the latch was dropped. The inverter PMOS was made four times stronger, so that a timer left at 0.15 to 0.2 V after a short off time still drives the hold quickly.

With the final sizes every startup case passes at the three corners, including a power-up 0.4 ms and 0.1 ms after VDD went off. The hold adds no current at tt (31.5 nA with VSTOR at 1.8 V). At ff, 70 C the leakage of Mu and the inverter adds about 7 nA with `uv` low.

## Runs

The figures come from the startup and current benches (`signoff sim signoff/frost_warden.toml startup` and `current`, schematic with `--schematic`), the failing cases of the first cut from the same startup bench with the `xhold` instance commented out of fw_core for that run, and case 3 from the function bench on the first drawn core (extracted).
