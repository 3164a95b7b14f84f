# Ladder nodes unnamed under a layout fault

The model bench probes the ladder nodes (v(xcore.lp0) and so on) to find the ladder weights. On the clean core this worked, because signoff gives the extracted nets their schematic names once LVS has matched them. With the ladder-shunt fault planted, LVS fails, the extracted nets keep Magic's own names, and the bench stopped with "no such vector xcore.lp0".

Fix: layout/core.tcl labels lp0 to lp3 and ln0 to ln3 on the met4 drops into the ladder tracks. The labels are not ports, the LVS match of the core is unchanged (signoff/core.toml passed after the change), and the nodes keep their names in every extraction.
