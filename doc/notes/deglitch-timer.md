# Deglitch timer

`fw_deglitch` turns `uv` into `uvd`, which rises once `uv` has stayed high for the deglitch time and falls once `uv` has stayed low for it. The block integrates on one node, `dg`, and a trigger with hysteresis reads that node.

`dg` sits on a 13.6 um by 13.6 um MIM capacitor whose bottom plate is on `vss` (the note "Deglitch node below ground on a dropout" says why it is not on `vdd`). During the hold the preset lifts `dg` to VDD, which reads as under-voltage. While `uv` is high, a stack of four exact copies of M0s and M0 (gates on `vb`, M0 bodies on `vref`) charges `dg` with a quarter of the bias current, 1.32 nA at tt. While `uv` is low, an NMOS sink of the same current discharges it. The sink mirrors an NMOS diode that a second stack of copies feeds. The trigger's inputs are NMOS referred to `vss`, and a third stack of copies is its load, so its low threshold VL is where the two inputs in series sink one copy current. Its high threshold VH lies about halfway between VL and VDD. `uvd` is the trigger output through an inverter.

While `hold` is high, an NMOS pulls the trigger node low, so `uvd` follows VDD, and a PMOS preset pulls `dg` to VDD while the sink is switched off. After the release `uvd` therefore falls only once `uv` has been low for the deglitch time.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 0.54 to 0.66 V |
| vss | ground | |
| vref | input | 0.4 V, bodies of the M0 copies |
| vb | input | the core's bias node (M0 gate and drain, the top's `ibias` pin) |
| hold | input | full swing, high while the power-up hold lasts |
| uv | input | comparator output |
| uvd | output | `uv` deglitched, high during the hold |

## Results

The figures come from `signoff sim signoff/fw_deglitch.toml deglitch_block --schematic --corner tt_27C_0v60,ss_0C_0v54,ff_70C_0v66,fs_70C_0v66` on the schematic. No layout has been drawn yet, so none of them comes from an extracted netlist.

| Figure | Limit | tt 27 C 0.60 V | ss 0 C 0.54 V | ff 70 C 0.66 V | fs 70 C 0.66 V |
|---|---|---|---|---|---|
| deglitch_rise | 80 to 200 us | 140.2 us | 165.7 us | 127.9 us | 96.8 us |
| deglitch_fall | 80 to 200 us | 159.1 us | 142.8 us | 158.6 us | 100.5 us |
| release_fall (from the hold release) | none | 157.4 us | 160.1 us | 159.3 us | 102.1 us |
| dg_low | at most 50 mV at ff and fs | 0.47 mV | 0.52 mV | 0.29 mV | 0.18 mV |
| Block current, `uv` low | at most 3 nA at tt | 1.37 nA | 1.26 nA | 5.97 nA | 14.0 nA |
| Block current, `uv` high | at most 3 nA at tt | 2.66 nA | 2.50 nA | 5.70 nA | 9.17 nA |
| VH, VL | | 0.381, 0.213 V | 0.383, 0.271 V | 0.358, 0.127 V | 0.398, 0.193 V |

VH and VL are read as `dg` at the `uvd` edges of the same runs. The hysteresis is at least 0.11 V (ss). The same bench at tt with `--at vdd=0.58,0.62` moves VH from 0.371 V to 0.390 V and leaves VL at 0.213 V, so 20 mV of VDD ripple moves VH by about 10 mV.

The rising time spreads by 1.71 from ss to fs and the falling time by 1.58 from tt and ff to fs. fs is the short corner of both edges. There, `vb` sits 30 mV below VDD, M0 is out of saturation, and each saturated copy carries 1.6 times its share. The capacitor is therefore sized to centre the worst corners in the window, and tt lands at 140 us and 159 us rather than at 130 us. The MIM is 0.38 pF at tt, a little under the 0.5 pF that was planned. Stacks of three copies would allow 0.5 pF, but they raise the fs share to 1.69 times, and a run with them gave a rising time of 84 us at fs.

## Leakage into dg

Only two PMOS touch `dg`: the last copy of the pull-up stack and the preset Mp2. Outside their active state, the far side of each (`up_feed` through Muc, `preset_mid` through Mpc) is held at `vss`, so their gates sit VDD above their sources and neither conducts into a low `dg`. With `uv` low and `dg` settled, the current through Msu, which is everything that reaches `dg`, reads 8.5 pA at ff and 8.8 pA at fs, 70 C, against a sink of 1.46 nA and 2.22 nA. These come from a copy of the block bench that also saves the drain currents of Msu, Mns, Mp2 and XMup4.

## Runs outside the sign-off

A modified copy of the block bench (not committed) was run at the four corners with 20 mV p-p square ripple at 100 kHz on VDD, 60 us pulses of `uv` in both directions, and a VDD dropout with the hold raised. `uvd` made one edge per step, ignored both pulses, stayed high through the hold, and fell 150 to 161 us after the release (103 us at fs). The dropout case is recorded in *Deglitch node below ground on a dropout*. A 10 ms VDD ramp with the hold high kept `uvd` at VDD from VDD 0.3 V up at every corner.

Not run yet: the extracted layout, mismatch, and the block inside the monitor (startup, function and ripple benches).

## Output pull-up on a fast power-up

In the monitor's startup bench at ss, 0 C, with the output PMOS at W 1 L 2 as in `fw_inverter`, `uvd` read a good rail for 0.23 us just after a 1 us VDD ramp passed 0.5 V, in five of the seven runs, because the trigger node holds the PMOS on but it charges the 20 fF load too slowly. The PMOS is now L 0.5, and every startup run passes at ss (`signoff sim` of the startup bench on the extracted core and divider with the deglitch on the schematic). Its off leakage adds a fraction of a nanoamp at tt while `uvd` is low.
