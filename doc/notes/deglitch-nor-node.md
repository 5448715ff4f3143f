# Deglitch NOR node below ground

The first two cuts switched the sink and the pull-up from a NOR of `uv` and `hold` with two lvt PMOS of 1/2 in series. At each rising edge of `uv` the node between the two PMOS dropped to -3.48 V at ff and -2.61 V at fs on the block bench of the first cut, and the measurement refused the record. In the second cut, with the step limited to 0.1 us, the node still reached -0.63 V at fs and -0.10 V at tt.

## Cause

The inner node of the series PMOS carries only junction capacitance. The gate charge of the L 2 devices, moved by a fast `uv` edge, pushes it well below ground, and a p+ node in an n-well at VDD has no junction to clamp it there. With a 0.5 us step the solver also stepped across the edge in one step.

## Fix

The NOR was removed. The pull-up is switched by `uv` alone through the inverter Mvn and Mvp, the preset covers the hold, and the sink is cut by two NMOS in series (Msh by `hold_n`, Msu by `uv_n`), whose inner node always connects to a driven node. The bench limits its step to 0.1 us. No node of the built block leaves -0.1 to 1.9 V on the block bench at any of the four corners.

## Runs

The block bench (`signoff sim signoff/fw_deglitch.toml deglitch_block --schematic`) at the four corners on the schematic of the first cut with a 0.5 us step limit, and of the second cut with a 0.1 us step limit.
