# M10 headroom at the gain-stage threshold

M10 pulls `pre` up from `vdd`, so at the gain-stage threshold its drain-source voltage is `vdd` less the gate voltage that M11 needs for the 15 nA of M12. With M11 as an nfet_01v8 at a W/L of 8 that margin was close to the 100 mV that M10 needs to stay saturated at ss, 0 C and 0.54 V.

## Cause

The threshold of M11 at 15 nA rises when slow and cold, and the margin of M10 falls with it.

## Fix

M11 became 16/1 (W/L 16), which lowered its gate voltage at 15 nA. That fix has since been superseded. M11 is now an nfet_01v8_lvt of 8/0.5, which keeps the W/L of 16 at a quarter of the gate area and has a lower threshold, as recorded in *Delay margin for the drawn core*.

| M10 headroom at the threshold | tt 27 C 0.60 V | ss 0 C 0.54 V | ff 70 C 0.66 V |
|---|---|---|---|
| M11 nfet_01v8_lvt 8/0.5, as built | 312 mV | 193 mV | 446 mV |
| M11 nfet_01v8 8/1, the first cut | 219 mV | 111 mV | 343 mV |

In the whole monitor at its trip point, the headroom bench reads 190 mV for M10 at ss, 0 C and 0.54 V on the extracted core (192 mV on the schematic). The least drain-source voltage of the devices that must stay saturated there is 124 mV (the M1 halves), 125 mV on the schematic. The own row `headroom` holds that figure to at least 0.1 V at every corner.

## Runs

The threshold comes from a DC sweep of `pre` in `benches/blocks/gain.spice` (`make blocks`, schematic). The deck also carries a copy of the gain stage with M11 as an nfet_01v8 of 8/1 and the present M12 and M12s. No committed deck carries the 16/1 stage, so its figures are not quoted. The whole-monitor figures come from the headroom bench (`signoff sim signoff/frost_warden.toml headroom --corner ss_0C_0v54`, extracted core with the divider on the schematic, and again with `--schematic`).
