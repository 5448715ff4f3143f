# Deglitch switches drawing dg down when hot

In the first cut the pull-up stack ended in a node `pu`, which reached `dg` through an lvt PMOS switch of 1/0.5, and an NMOS pulled `pu` to `vss` while `uv` was low. The preset was two lvt PMOS of 1/1 in series with their middle held at `vss` outside the hold. At fs, 70 C, 0.66 V, `uvd` fell 73.7 us after `uv` and 73.4 us after the hold release, under the 80 us limit. With `uv` high, `dg` settled at 0.600 V at fs and 0.618 V at ff, not at VDD.

## Cause

With `dg` at VDD and the far side at `vss`, each switch has its gate at its source (`dg`) and draws its full off current out of `dg`, about 7 nA for an lvt PMOS of W/L 1 at fs, 70 C. At the start of each fall this adds to a sink of 2 nA. With `uv` high the same current holds `dg` below VDD against the copy.

## Fix

The pull-up switch moved to the top of the stack (Mu1, Mu2 with the clamp Muc on `up_feed`), where its gate drive is the full VDD and only the stack faces `dg`. The preset device that faces `dg` (Mp2) is now 0.42/4, which draws 0.17 nA out of `dg` at fs while `dg` is at VDD. On the built block, `dg` sits 17 to 20 mV below VDD with `uv` high at ff and fs, and the falling time at fs is 100.5 us.

## Runs

The block bench (`signoff sim signoff/fw_deglitch.toml deglitch_block --schematic`) on the schematic of the first cut, with a 16 um square MIM, at ff_70C_0v66 and fs_70C_0v66. The bench then had a 0.5 us step limit, and both corners also failed the node check described in *Deglitch NOR node below ground*, so the times were read from the records directly.
