# Non-physical jumps in the monitor benches

With the deglitch timer and the replica-gated hold in the monitor, some runs jumped, within a few nanoseconds, to a solution that no circuit can reach. In the function bench at ss, with the leaves extracted, sample 14 of the mismatch row drove `ibias` to 9.3 V and VSTOR, behind its 1 kOhm source resistor, to 2.8 V for 25 us as the hold came back on a VDD return. Samples 1 and 28 did the same. In sample 22 a body node of an input-pair device went to -1.9 V at a `uv` edge. The benches' state check rejects such a run, so the function row under mismatch was not measured.

## Cause

This is numerical: the jumps moved from sample to sample as the options changed, and a run repeated with the same options and seed jumped at the same place. Each jump came after the step had been cut from microseconds to nanoseconds at a fast edge. The bulk-driven pair's body network and the nanoampere nodes were then solved to a wrong root.

## Fix

`benches/frame.spice` sets `.option method=gear reltol=1e-4 abstol=1e-15 vntol=1e-7` for every bench that includes it. These runs led there:

| Options | Decks that jumped |
|---|---|
| trapezoidal, defaults | samples 1, 14, 22, 28 of the function bench at ss |
| gear | samples 1 and 28 |
| trapezoidal, reltol 1e-4 | sample 28 |
| gear, reltol 1e-4 | sample 22 |
| gear, reltol 1e-4, trtol 1 | the trip bench at tt (the tap at 9.6e5 V), and the 1 MHz ripple runs took 10 min |
| gear, reltol 1e-4, abstol 1e-15, vntol 1e-7 | none of the five |

A 1 TOhm shunt on every node (`rshunt`) also cleared all five decks, but it adds a current to every node, so the tighter tolerances were taken instead. The 1 MHz ripple run on VSTOR took about 500 s at tt with the defaults and the same with gear at reltol 1e-4 and the shunt; the chosen options were not timed on it alone.

## Runs

Each deck is the `run.sp` and netlist of its sign-off run, run again with ngspice and the run folder's `.spiceinit`, with only the options line changed.
