# Deglitch timer in the monitor

`fw_deglitch` joins the monitor with the core's `hold` port (high while holding) on its force input, and `frost_warden` has the port `uvd`. The drawn timer sits above the core in the macro.

## The first trial

The first trial used the first power-up hold. It failed three things, all on the sign-off of frost_warden.toml with the core, divider and timer extracted:

- the function row at ss (`uv` 3.2 us late after a power-up 0.1 ms after VDD went off);
- `uvd` in the startup bench at ss (below half VDD for 0.2 us after VDD passed 0.5 V on a 1 us ramp);
- the falling deglitch time, 195.0 us at tt and ff against 200 us.

The first two came from the hold. The design note "Power-up hold keyed to VDD" gives their fixes: the replica-gated timer, a wider hold inverter, and Mu and Muf on `released`.

## Failures met while joining it again

1. **Shorts in the macro.** After the core gained its replica rows, its two capacitors sat at the left end of the hold channel. The macro's rises from the hold-channel tracks ran on metal4 over the capacitors' metal4. `vss` and `ibias` also had the same tap point, because both had their leftmost pin on one column, one from the row below and one from a capacitor above. LVS found `vdd` shorted to `vref` and to `uv`, and `vss` shorted to `ibias`. The tap points now lie right of both capacitors, one 0.9 um pitch apart. A track without a spine is drawn out to its point. `vref` rises one pitch right of the last tap.
2. **`sink_mid` below ground.** Both sink switches' gates fell together as the hold came back on a VDD return. They pulled the node between them to -0.125 V at ss, outside the benches' physical range. Msm, a gate capacitor of 2 by 3 um to `vss`, holds it. At L 2 its row pins fell 0.12 um apart, under the metal2 spacing, and at L 2.5 and 3 DRC passed.
3. **Falling deglitch time near its limit.** With the MIM at 13.6 um square, the falling time read 195.7 us at ff on the monitor, against 200 us. The MIM is now 13.1 um square, 7% less C. The function bench then reads 187.0 us at ff, and the block's own configuration reads 104 to 174 us rising and 108 to 173 us falling.
4. **`uvd` on a 1 us ramp.** The timer's own force, through its trigger, was too slow at ss. The core's Muf now drives `uvd` during the hold (design note "Power-up hold keyed to VDD").

## Runs

`signoff run signoff/frost_warden.toml`, `signoff run signoff/frost_warden_macro.toml` and `signoff run signoff/fw_deglitch.toml`, and `signoff sim` of single benches while sizing. Each is on the commit that made the change.
