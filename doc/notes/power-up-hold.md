# Power-up hold

Without a hold, `uv` read a good rail after every fast power-up with VSTOR below the trip. At ss, 0 C and 0.54 V the startup bench showed `uv` below half VDD for 79 us after a 1 us VDD ramp at VSTOR 1.15 V, 34 us at VSTOR 0 V, 30 us after a 50 us dropout and 59 us after a power-up 0.4 ms after VDD went off. At tt the same cases gave 4 to 12 us.

## Cause

The preamplifier wakes up unevenly. The side nodes start near 0 V, the `mirror` node starts high, and M12 holds the gain-stage output at VDD until M10 can pull `pre` up. The bias itself is not the cause.

## Fix

`fw_hold` charges a 0.5 pF MIM capacitor from a `vb`-biased PMOS (Mc). While the timer is low, an inverter drives Mh, which clamps the gain-stage output low, and Mu pulls `uv` up. The timer releases both after 350 us at ss, 0 C, 220 us at tt and 32 us at ff, 70 C, and a dropout discharges it again through Md, whose gate is on `vdd`.

Four details were found on the way.

- A dropout with VDD falling in 1 us coupled `ibias` to -0.14 V, outside the benches' physical range. The startup bench lets VDD fall in 100 us, and in that time the `mirror` node still reaches -0.09 V.
- With only the clamp Mh, `uv` still lagged a 1 us ramp at ss, 0 C. The gain-stage output starts at 0.19 V because the M12 drain junction is forward-biased towards `vref`, and the output inverter is weak with 0.3 V of drive. Mu drives `uv` directly.
- Md strong enough to re-arm the timer leaked it 0.1 V short of VDD at ff, 70 C. Mu then conducted into `uv`, and the supply current with `uv` low rose from 35 nA to 248 nA. The latch Ml pulls the timer fully to VDD once the hold has released.
- With Md at 10/2 and Mu at 6/1, a power-up 0.4 ms after VDD went off still read a good rail for 0.3 us at ss, 0 C. The timer keeps about 0.17 V after such an off time, and Mu was too weak at the reduced drive. Md at 10/1 and Mu at 12/1 pass every case.

The hold costs no current at tt (30.1 nA with VSTOR at 1.8 V, as before). At ff, 70 C the leakage of Md and Mu adds 9 nA with `uv` low (44.4 nA against 35.4 nA).

## Runs

The figures come from the startup and current benches (`signoff sim signoff/frost_warden.toml startup` and `current`, schematic), the failing cases from the same startup bench with the `xhold` instance commented out of fw_core for that run.
