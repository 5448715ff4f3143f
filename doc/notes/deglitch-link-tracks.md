# Overlapping links in the middle channel of the deglitch timer

The layout script checks that the nets sharing one channel track keep the 0.3 um metal3 spacing, and it refused the first track plan of `fw_deglitch` before anything was written.

## Cause

Each column of the copy array joins its upper copy's drain to its lower copy's source, and all twelve of these links were put on one track. A link runs from 2.52 um left of the column centre to 3.09 um right of it, with 0.2 um more at each end for the via pad, so neighbouring links came within 0.17 um of each other.

## Fix

The links of even and odd columns use two tracks, so the middle channel has five: the two link tracks and one track for the long links of each stack (`up`, `dn`, `ld`). The five tracks need the copy rows only 0.03 um further apart than the n-well spacing between the `vdd` and `vref` wells does. The lower channel was packed by hand into five tracks in the same way, and the script now lists them explicitly.
