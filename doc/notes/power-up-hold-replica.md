# Power-up hold keyed to VDD

The first hold started its timer at VDD = 0. On a VDD ramp about as slow as the timer itself, the timer followed VDD, and the hold let go before the preamplifier had settled: in the design review's runs, `uv` read a good rail for 19 us up to VDD 0.539 V at fs, 27 C on a 100 us ramp with VSTOR at 1.19 V (design review R6-3).

## Circuit

`fw_hold` now counts only once a replica of the comparator's tightest headroom branch conducts:

- Mcopy, a `vb` copy, feeds an NMOS diode four times denser than the preamplifier's load M3, so the replica runs out of drain-source voltage at a higher VDD than the pair does. Msink and the PMOS diode Mdiode copy the output-mirror branch.
- Mref feeds a low-threshold diode with full headroom. `ready` rises once Mmirror, carrying half the replica's side current, beats Mtrip, which carries 0.22 of the reference current.
- While `ready` is low, `waiting` holds the timer at `vss` through Mr. Once it is high, Mc charges the 0.5 pF timer, and the hold inverter lets go when the timer passes its threshold.
- Mh, Mu and the new Muf take their gates from clean inverter outputs: Mh from `hold` (high while holding), Mu and Muf from `released` (low while holding), which the 12 by 12 um MIM Cb keeps low on a fast ramp. `hold` is a port of the core, for the deglitch timer's force Mf.

On a ramp fast enough that `ready` rises before the replica has settled, the count starts at full VDD, and the timer covers the settling.

## Failures met and their fixes

1. **`uv` late after a short dropout, extracted macro, ss.** After VDD went off for 0.1 ms, `released` still held 0.22 to 0.27 V and the timer 0.15 V, so Mu had little drive. Meanwhile the hold inverter rose slowly through the load of Mh, Mbn, the route and the timer's force. `uv` reached 0.9 VDD 3.0 us after VDD was back, against 2 us. The fix was Mip, the hold inverter's PMOS, from W 2 to W 16. With it, `uv` reached 0.9 VDD as VDD arrived (flat macro deck at ss, Mip W 2, 8 and 16: 1853.0, 1851.4 and 1850.0 us, with VDD back at 1850 us). A second Mu gated by the timer made it worse (1856.0 us), because it coupled the timer up.
2. **Hold released after 1.0 ms under mismatch at ss.** In one of 30 samples of the function bench, the hold let go at 1008 us, after the bench expects `uv` low. The replica's nodes settled slowly: `replica_mirror` carried about 280 fF of gate, including the 5 by 5 um hold-down, charged by 0.18 nA. The fix doubled the replica's currents, halved the length of Mdiode and Mmirror, and cut the hold-down to 3 by 3 um. Doubling Mcopy alone made the replica denser, and `ready` then settled at only 0.33 V in another sample. Mload and Msink were therefore halved in length too, which keeps the first sizing's density. After that, all 30 samples passed at ss.
3. **Hold never released under mismatch.** In sample 3 at tt and at ss, `ready` settled at 0.075 V and 0.045 V, so `uv` stayed high for good. Mtrip then carried 0.44 of the reference current, which is about 28 mV of gate mismatch across eight small devices. With Mtrip at L 16 (0.22 of the reference), `ready` settles at 0.56 V and 0.49 V in that sample, and all 90 samples of the function bench pass at tt, ss and ff.
4. **`uvd` lagged a 1 us VDD ramp at ss.** The deglitch timer's force Mf acts through the trigger node, which coupled up to 0.12 V with VDD, and `uvd` read about 0.11 V at VDD 0.5 V, against half VDD. The attempts below were made inside the timer, on the startup bench's netlist with the leaves extracted, and the table gives `uvd` at VDD 0.5 V.

   | Attempt | `uvd` at VDD 0.5 V |
   |---|---|
   | output PMOS Mop W 1 to 4 | 0.11 V |
   | Mop W 4 and Mf W 2 | 0.11 V |
   | a PMOS on `uvd` gated by `hold_n`, W 2 L 0.5, with a 2 by 2 um gate capacitor on `hold_n` | 0.14 V |
   | the same at W 4, with a 3 by 3 um capacitor | 0.17 V |
   | W 8 L 0.5, with a 4 by 4 um capacitor and Mhp weakened to W 0.42 | 0.21 V |
   | W 16 L 1, with a 6 by 6 um capacitor and Mhp weakened | 0.18 V |
   | W 16 L 0.5 with Mhp weakened and no capacitor | 0.17 V |
   | W 16 L 0.5 with a 6 by 6 um capacitor and Mhp weakened | 0.35 V |

   Only the last one met the ramp. It needs about 16 um more of the timer's device row, which the macro's 36,000 um2 does not leave. The same PMOS, Muf, sits instead in the core's hold, gated by `released`, which Cb already holds low, and it drives the macro's `uvd` net beside the timer's output inverter. Because Muf's gate loads `released`, `uv` then read 0.25 V at VDD 0.503 V. Mu went from L 1 to L 0.5, and both outputs now meet every startup case at ss.

## Cost

Mip, Mu and Muf are wide low-threshold PMOS at L 1 and L 0.5. Off, they leak into `hold`, `uv` and `uvd`, which Min, M13 and the timer's output NMOS hold low. The VDD current row at tt reads 82.1 nA at VSTOR 0 V with `uv` high. The hold's start-up time is 172 us at tt, 578 us at ss and 10 us at ff (startup bench, extracted leaves).

## Runs

- Startup and function benches: `signoff sim signoff/frost_warden.toml startup` and `function` at each corner, with the leaves extracted.
- Macro deck: the function bench's netlist at ss from `signoff run signoff/frost_warden_macro.toml`, flat extraction, cut to 1.87 ms, with the listed devices changed in its netlist.
- The deglitch attempts: the startup bench's 1 us power-up at VSTOR 1.15 V at ss, on its netlist with the leaves extracted, cut to 30 us, with the devices added to the timer's subcircuit.
- Skewed corners: `make startup-corners` (fs and sf at 0 C 0.54 V, 27 C 0.60 V and 70 C 0.66 V). The hold passes at five of the six. At sf, 0 C, 0.54 V the run stops on `ibias` below 0.1 V. That is the bias headroom, not the hold.
