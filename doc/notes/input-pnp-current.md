# Input PNP substrate current at low VSTOR

When VSTOR is low, the tap falls far below the common source node of the pair and the M1 source junctions are forward-biased into the `tap` well. In silicon each such junction is the emitter of a vertical PNP whose base is the well and whose collector is the substrate, so part of the pair current leaves through the substrate. The MOSFET models carry the junction diode but not the PNP.

## Cause

The emitter is the p+ source diffusion of the pair halves, the base is the input well (`tap` for M1, `ref` for M2), and the collector is `vss`. At VSTOR 0 V the common source node sits 0.40 to 0.46 V above the tap, which gives nanoamperes of collector current when fast and hot. The M2 side stays near its balance bias, because `ref` follows `vref` whatever VSTOR does.

## Device count

Each side is modelled as eight separate sky130_fd_pr__pnp_05v5_W3p40L3p40 devices, the kit device that the function_pnp bench uses. The drawn source junction of one side (two halves of four fingers) is 15.5 um2 with a perimeter of 110 um, on the schematic and on the extracted core alike. The kit's two PNP sizes have saturation currents in the ratio of their emitter perimeters (5.1 against 5.0) and not of their areas (25), so the count follows the perimeter, 110 um against 13.6 um a device. Counted by area, a side would be 1.34 devices, which at the same bias gives about a sixth of the collector current below. The devices are separate instances, because copies made with `m` share one mismatch draw.

## Figures

Collector currents are the sum of the eight devices of a side, read in the last 0.5 ms of each held state. Readings of a few pA are the simulator's minimum conductance across the reverse-biased collector junctions (eight devices at 1 pS and 0.4 V give 3.2 pA), not device current.

| VSTOR held | Figure | tt 27 C 0.60 V | ss 0 C 0.54 V | ff 70 C 0.66 V |
|---|---|---|---|---|
| 1.8 V | tap-side collector current | 0.005 nA | 0.005 nA | 0.009 nA |
| 1.15 V | tap-side collector current | 0.003 nA | 0.003 nA | 0.045 nA |
| 0.8 V | tap-side collector current | 0.004 nA | 0.002 nA | 0.70 nA |
| 0.4 V | tap-side collector current | 0.075 nA | 0.001 nA | 5.48 nA |
| 0 V | tap-side collector current | 1.53 nA | 0.044 nA | 14.6 nA |
| 0 V | ref-side collector current | 0.003 nA | 0.003 nA | 0.008 nA |
| 1.8 V | VDD current with the PNPs | 31.1 nA | 27.9 nA | 48.9 nA |
| 0 V | VDD current with the PNPs | 77.3 nA | 76.4 nA | 74.4 nA |
| 0 V | VDD current without the PNPs | 78.4 nA | 76.5 nA | 81.6 nA |

The ref-side current is largest at VSTOR 1.8 V at ff (0.031 nA). The collector current is drawn from the common source node, whose current Ms bounds, so it does not add to the VDD current. At ff the VDD current is 7.2 nA lower at VSTOR 0 V and 2.8 nA lower at 0.4 V than without the PNPs, and elsewhere it moves by at most 1.1 nA. `uv` stays high in every state below the trip at the three corners. The function_pnp bench carries the same eight devices a side.

## Runs

The figures with the PNPs come from `benches/blocks/pnp.spice` (`signoff sim benches/blocks/blocks.toml pnp --corner tt_27C_0v60,ss_0C_0v54,ff_70C_0v66`, also part of `make blocks`), which simulates the schematic of every block. The VDD currents without the PNPs come from the current bench on the schematic (`signoff sim signoff/frost_warden.toml current --corner C --schematic`). The extracted core was not simulated with the PNPs at these states. The junction areas and perimeters are sums over the pair halves in `circuits/fw_preamp.spice` and in the extracted netlist of `fw_core`, and the saturation currents are those of the kit's model file.
